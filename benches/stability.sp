* pa60 stability: four-port s-parameters of the core with the interstage, codes 0 and 31
.include $ROOT/spice/pa60.spice

vcc vcc 0 {vdd}
xdut rf_in rf_out vcc 0 code0 code1 code2 code3 code4 adaptive_en trim_en trim_ref trim_high pa60

* baluns left unterminated, so they act only as feeds
rin_open rf_in 0 1meg
rout_open rf_out 0 1meg

* ports on the driver bases and the output collectors
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
cblock1 port1 xdut.drv_in_p 100p
cblock2 port2 xdut.drv_in_n 100p
cblock3 port3 xdut.pa_out_p 100p
cblock4 port4 xdut.pa_out_n 100p

* control pins from cmos-level sources
vcode code 0 dc {vdd}
rcode0 code code0 200
rcode1 code code1 200
rcode2 code code2 200
rcode3 code code3 200
rcode4 code code4 200
vadaptive adaptive_src 0 dc {vdd}
radaptive adaptive_src adaptive_en 1k
vtrim trim_src 0 dc 0
rtrim trim_src trim_en 200
rtrim_ref trim_ref 0 1meg

.control
set num_threads=1
sp lin 239 1e9 120e9
wrdata s_code31.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
alter vcode dc = 0
sp lin 239 1e9 120e9
wrdata s_code0.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
