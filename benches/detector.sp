* pa60 detector current into the reference at a fixed collector swing, loop open, code 16
* the coil models need pi, which this ngspice lacks in .param expressions
.param pi=3.141592653589793
.include $ROOT/spice/pa60.spice

* 0.3 v a side at 60 ghz, about the collector swing at 6 dbm out
.param swing=0.3 f0=60e9
.param t_inject=1n t_swing=2n t_stop=3.1n

vcc vcc 0 {vdd}
xdut rf_in rf_out vcc 0 code0 code1 code2 code3 code4 adaptive_en trim_en trim_ref trim_high pa60
rsource rf_in 0 50
rload rf_out 0 50

* code 16, loop enabled, trim off, through driver resistance
vhigh high 0 {vdd}
rcode0 code0 0 200
rcode1 code1 0 200
rcode2 code2 0 200
rcode3 code3 0 200
rcode4 high code4 200
radaptive high adaptive_en 1k
rtrim trim_en 0 200
rtrimref trim_ref 0 1meg
ctrimhigh trim_high 0 50f

* The collectors are forced from a stiff source, so the output pair cannot follow the bias it gets
* and the loop stays open. The 20 pf couplings leave the collectors' own dc feed in place.
venvelope envelope 0 pwl(0 0 {t_swing} 0 {t_swing + 100p} {swing})
bswing_p force_p 0 v = v(envelope) * sin(2 * pi * {f0} * (time - {t_swing}))
bswing_n force_n 0 v = -v(envelope) * sin(2 * pi * {f0} * (time - {t_swing}))
rforce_p force_p coupled_p 1
rforce_n force_n coupled_n 1
cforce_p coupled_p xdut.pa_out_p 20p
cforce_n coupled_n xdut.pa_out_n 20p

* 40 ua calibration step into the reference node, off before the swing starts
iinject 0 xdut.xcore.ib_output pwl(0 0 {t_inject} 0 {t_inject + 10p} 40u {t_swing - 50p} 40u {t_swing - 40p} 0)

.save v(xdut.xcore.xadaptive_er1) v(xdut.xcore.xadaptive_er2) v(xdut.pa_out_p) v(xdut.pa_out_n)
.tran 1p {t_stop}

.control
set num_threads=1
option method=trap reltol=1e-3 klu
run
let emitter = (v(xdut.xcore.xadaptive_er1) + v(xdut.xcore.xadaptive_er2)) / 2
let collectors = v(xdut.pa_out_p) - v(xdut.pa_out_n)

* windows of 18 periods at the end of each state
meas tran idle avg emitter from=0.7n to=1.0n
meas tran injected avg emitter from=1.7n to=2.0n
meas tran swung avg emitter from=2.8n to=3.1n
meas tran swing_pp pp collectors from=2.8n to=3.1n

let calibration = injected - idle
let lift = swung - idle
if abs(calibration) < 1e-4
  echo "the 40 ua step moved the reference emitters by under 0.1 mv, so the current is not measured"
  quit 1
end
let current = 40 * lift / calibration
let calibration_mv = calibration * 1e3
let lift_mv = lift * 1e3
let swing_v = swing_pp / 2
echo "reference emitters: 40 ua step $&calibration_mv mv, swing $&lift_mv mv, differential collector swing $&swing_v v peak"
echo "current_ua = $&current"
.endc

.end
