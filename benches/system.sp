* pa60 system: power-up, trim search in the logic, then 60 GHz at -20 dBm
.include $ROOT/spice/pa60.spice

* supply ramp and the whole ip
vcc vcc 0 pwl(0 0 100n {vdd})
xdut rf_in rf_out vcc 0 code0 code1 code2 code3 code4 adaptive_en trim_en trim_ref trim_high pa60
rload rf_out 0 50
vadaptive adaptive_src 0 pwl(0 0 100n {vdd})
radaptive adaptive_src adaptive_en 1k

* tester reference current, with its own impedance
itester 0 trim_ref 4.04m
rtester trim_ref 0 10meg
ctester trim_ref 0 20p

* tester clock, reset and start through 50 ohm with 2 ns edges
* no pin capacitance: the bridge loads nothing, and a 50 ff pin (2.5 ps) restarts the step at picoseconds after every edge
* trim_done rises on the 28th clock after the first one, at 2.91 us
vclock clock_src 0 pulse(0 {vdd} 110n 2n 2n 48n 100n)
rclock clock_src clk 50
vreset reset_src 0 pwl(0 0 160n 0 162n {vdd})
rreset reset_src rst_n 50
vstart start_src 0 pwl(0 0 260n 0 262n {vdd})
rstart start_src trim_start 50
chigh trim_high 0 50f

* fuse inputs held low, so the search alone drives the code
vfuse fuse_src 0 0
rfuse_valid fuse_src fuse_valid 50
rfuse0 fuse_src fuse_code0 50
rfuse1 fuse_src fuse_code1 50
rfuse2 fuse_src fuse_code2 50
rfuse3 fuse_src fuse_code3 50
rfuse4 fuse_src fuse_code4 50

* trim logic in icarus
* one threshold, so a clock edge never passes through x
alevels [clk rst_n trim_start trim_high fuse_valid fuse_code4 fuse_code3 fuse_code2 fuse_code1 fuse_code0]
+ [d_clk d_rst_n d_start d_high d_fuse_valid d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0] levels_in
alogic [d_clk d_rst_n d_start d_high d_fuse_valid d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_done d_range] trim_logic
adrive [d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_done d_range]
+ [drive4 drive3 drive2 drive1 drive0 drive_en trim_done trim_range] levels_out
.model levels_in adc_bridge in_low=0.6 in_high=0.6
.model levels_out dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pa60_trim.vvp"]
rcode0 drive0 code0 200
rcode1 drive1 code1 200
rcode2 drive2 code2 200
rcode3 drive3 code3 200
rcode4 drive4 code4 200
rtrim_en drive_en trim_en 200
cdone trim_done 0 50f
crange trim_range 0 50f

* 60 GHz source, 50 ohm, -20 dBm available, 100 ps envelope ramp from 3.06 us
* the carrier is a 16-point table repeated after td, so the time step follows it only in the rf window
vcarrier carrier 0 pwl(0 0 1.0417p 0.38268 2.0833p 0.70711 3.1250p 0.92388 4.1667p 1.00000 5.2083p 0.92388
+ 6.2500p 0.70711 7.2917p 0.38268 8.3333p 0.00000 9.3750p -0.38268 10.4167p -0.70711 11.4583p -0.92388
+ 12.5000p -1.00000 13.5417p -0.92388 14.5833p -0.70711 15.6250p -0.38268 16.6667p 0) r=0 td=3.06u
venvelope envelope 0 pwl(0 0 3.06u 0 3.0601u 63.246m)
bsrc src 0 v=v(carrier)*v(envelope)
rsrc src rf_in 50

.control
set num_threads=1
option method=gear reltol=1e-4 klu
save v(src) v(rf_out) v(trim_done) v(trim_range) v(code0) v(code1) v(code2) v(code3) v(code4) i(vcc)
tran 10n 3.0609u
wrdata system.txt v(src) v(rf_out) v(trim_done) v(trim_range) v(code0) v(code1) v(code2) v(code3) v(code4)
rusage all > system_rusage.txt
.endc
.end
