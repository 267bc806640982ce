* pa60 quiet: supply ramp, kicks, no input, code 31
.include $ROOT/spice/pa60.spice

vcc vcc 0 pwl(0 0 100n {vdd})
xdut rf_in rf_out vcc 0 code0 code1 code2 code3 code4 adaptive_en trim_en trim_ref trim_high pa60
rload rf_out 0 50

* input source, 50 ohm, gives a differential kick at 500 ns
vsrc src 0 pulse(0 0.2 500n 5p 5p 10p 1)
rsrc src rf_in 50

* common-mode kick on the driver bases at 501 ns
ikick_b_p 0 xdut.drv_in_p pulse(0 1m 501n 5p 5p 10p 1)
ikick_b_n 0 xdut.drv_in_n pulse(0 1m 501n 5p 5p 10p 1)

* differential kick on the output pair's bases at 502 ns
ikick_pa_p 0 xdut.pa_in_p pulse(0 1m 502n 5p 5p 10p 1)
ikick_pa_n xdut.pa_in_n 0 pulse(0 1m 502n 5p 5p 10p 1)

* common-mode kicks on the centre taps at 503 ns
ikick_drv_ct 0 xdut.vb_drv_ct pulse(0 2m 503n 5p 5p 10p 1)
ikick_is_pct 0 xdut.is_pct pulse(0 2m 503n 5p 5p 10p 1)
ikick_is_sct 0 xdut.is_sct pulse(0 2m 503n 5p 5p 10p 1)
ikick_out_pct 0 xdut.out_pct pulse(0 2m 503n 5p 5p 10p 1)

* control pins from cmos-level sources, code 31
vcode code 0 pwl(0 0 100n {vdd})
rcode0 code code0 200
rcode1 code code1 200
rcode2 code code2 200
rcode3 code code3 200
rcode4 code code4 200
vadaptive adaptive_src 0 pwl(0 0 100n {vdd})
radaptive adaptive_src adaptive_en 1k
vtrim trim_src 0 dc 0
rtrim trim_src trim_en 200
rtrim_ref trim_ref 0 1meg

* step holder
* ngspice has one maximum step for the whole run, so the bias settles in 1 ns steps and this
* isolated capacitor on a 200 GHz source holds the step near 0.6 ps from the first kick on
vhold hold 0 sin(0 1 200g 500n)
chold hold 0 1f

.control
set num_threads=1
option klu
* gear at this step damps a 120 GHz tone by about 100 dB per ns, which would hide a slowly growing mode
option method=trap reltol=1e-4
save v(rf_out) v(xdut.pa_out_p) v(xdut.pa_out_n) v(xdut.vb_out) v(xdut.vb_drv_ct) v(xdut.is_pct) v(xdut.is_sct) v(xdut.out_pct)
tran 1n 506.5n 400n 1n
wrdata quiet.txt v(rf_out) v(xdut.pa_out_p) v(xdut.pa_out_n) v(xdut.vb_out) v(xdut.vb_drv_ct) v(xdut.is_pct) v(xdut.is_sct) v(xdut.out_pct)
rusage all > quiet_rusage.txt
.endc
.end
