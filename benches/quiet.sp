* pa60 quiet: supply ramp, kicks, no input, code 31
.include $ROOT/spice/pa60.spice

vcc vcc 0 pwl(0 0 100n {vdd})
xdut rf_in rf_out vcc 0 code0 code1 code2 code3 code4 adaptive_en trim_en trim_ref trim_high pa60
rload rf_out 0 50

* input source, 50 ohm, gives a differential kick at 1.500 us
vsrc src 0 pulse(0 0.2 1.5u 5p 5p 10p 1)
rsrc src rf_in 50

* common-mode kick on the driver bases at 1.501 us
ikick_b_p 0 xdut.drv_in_p pulse(0 1m 1.501u 5p 5p 10p 1)
ikick_b_n 0 xdut.drv_in_n pulse(0 1m 1.501u 5p 5p 10p 1)

* differential kick on the output pair's bases at 1.502 us
ikick_pa_p 0 xdut.pa_in_p pulse(0 1m 1.502u 5p 5p 10p 1)
ikick_pa_n xdut.pa_in_n 0 pulse(0 1m 1.502u 5p 5p 10p 1)

* common-mode kicks on the centre taps at 1.503 us
ikick_drv_ct 0 xdut.vb_drv_ct pulse(0 2m 1.503u 5p 5p 10p 1)
ikick_is_pct 0 xdut.is_pct pulse(0 2m 1.503u 5p 5p 10p 1)
ikick_is_sct 0 xdut.is_sct pulse(0 2m 1.503u 5p 5p 10p 1)
ikick_out_pct 0 xdut.out_pct pulse(0 2m 1.503u 5p 5p 10p 1)

* control pins from cmos-level sources, code 31
vcode code 0 pwl(0 0 100n {vdd})
rcode0 code code0 1k
rcode1 code code1 1k
rcode2 code code2 1k
rcode3 code code3 1k
rcode4 code code4 1k
vadaptive adaptive_src 0 pwl(0 0 100n {vdd})
radaptive adaptive_src adaptive_en 1k
vtrim trim_src 0 dc 0
rtrim trim_src trim_en 200
rtrim_ref trim_ref 0 1meg

.control
set num_threads=1
option method=gear reltol=1e-4
save v(rf_out) v(xdut.pa_out_p) v(xdut.pa_out_n) v(xdut.vb_out) v(xdut.vb_drv_ct) v(xdut.is_pct) v(xdut.is_sct) v(xdut.out_pct)
tran 10p 1.509u 1.49u
wrdata quiet.txt v(rf_out) v(xdut.pa_out_p) v(xdut.pa_out_n) v(xdut.vb_out) v(xdut.vb_drv_ct) v(xdut.is_pct) v(xdut.is_sct) v(xdut.out_pct)
.endc
.end
