pa60 bias dac: output current against code, then at code 16 the loop opened and the reference current doubled

* codes 0 to 31, 100 ns each, then code 16 for three phases
vcode0 drive0 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd}
+ 200.1n 0 300n 0 300.1n {vdd} 400n {vdd}
+ 400.1n 0 500n 0 500.1n {vdd} 600n {vdd}
+ 600.1n 0 700n 0 700.1n {vdd} 800n {vdd}
+ 800.1n 0 900n 0 900.1n {vdd} 1000n {vdd}
+ 1000.1n 0 1100n 0 1100.1n {vdd} 1200n {vdd}
+ 1200.1n 0 1300n 0 1300.1n {vdd} 1400n {vdd}
+ 1400.1n 0 1500n 0 1500.1n {vdd} 1600n {vdd}
+ 1600.1n 0 1700n 0 1700.1n {vdd} 1800n {vdd}
+ 1800.1n 0 1900n 0 1900.1n {vdd} 2000n {vdd}
+ 2000.1n 0 2100n 0 2100.1n {vdd} 2200n {vdd}
+ 2200.1n 0 2300n 0 2300.1n {vdd} 2400n {vdd}
+ 2400.1n 0 2500n 0 2500.1n {vdd} 2600n {vdd}
+ 2600.1n 0 2700n 0 2700.1n {vdd} 2800n {vdd}
+ 2800.1n 0 2900n 0 2900.1n {vdd} 3000n {vdd}
+ 3000.1n 0 3100n 0 3100.1n {vdd} 3200n {vdd}
+ 3200.1n 0)
rcode0 drive0 code0 1k
vcode1 drive1 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd}
+ 400.1n 0 600n 0 600.1n {vdd} 800n {vdd}
+ 800.1n 0 1000n 0 1000.1n {vdd} 1200n {vdd}
+ 1200.1n 0 1400n 0 1400.1n {vdd} 1600n {vdd}
+ 1600.1n 0 1800n 0 1800.1n {vdd} 2000n {vdd}
+ 2000.1n 0 2200n 0 2200.1n {vdd} 2400n {vdd}
+ 2400.1n 0 2600n 0 2600.1n {vdd} 2800n {vdd}
+ 2800.1n 0 3000n 0 3000.1n {vdd} 3200n {vdd}
+ 3200.1n 0)
rcode1 drive1 code1 1k
vcode2 drive2 0 pwl(0 0 400n 0 400.1n {vdd} 800n {vdd}
+ 800.1n 0 1200n 0 1200.1n {vdd} 1600n {vdd}
+ 1600.1n 0 2000n 0 2000.1n {vdd} 2400n {vdd}
+ 2400.1n 0 2800n 0 2800.1n {vdd} 3200n {vdd}
+ 3200.1n 0)
rcode2 drive2 code2 1k
vcode3 drive3 0 pwl(0 0 800n 0 800.1n {vdd} 1600n {vdd}
+ 1600.1n 0 2400n 0 2400.1n {vdd} 3200n {vdd}
+ 3200.1n 0)
rcode3 drive3 code3 1k
vcode4 drive4 0 pwl(0 0 1600n 0 1600.1n {vdd})
rcode4 drive4 code4 1k

vsupply vcc 0 {vdd}
vsupply_dac vcc_dac 0 {vdd}
vsupply_adaptive vcc_adaptive 0 {vdd}
venable enable 0 pwl(0 {vdd} 3.3u {vdd} 3.301u 0 3.4u 0 3.401u {vdd})
radaptive enable adaptive_en 1k

xdac code0 code1 code2 code3 code4 ib_dac ib_driver_dac vcc_dac 0 pa60_bias_dac
vsense ib_dac ib_output 0
vsense_driver ib_driver_dac ib_driver 0

* reference npn and the rest of its node as in the core, no rf
xadaptive vcc vcc ib_output vb_out adaptive_en vcc_adaptive 0 pa60_adaptive_bias
xoutput vb_out vb_out collector collector 0 pa60_output
vcollector collector 0 {vdd}
xdriver vb_driver vb_driver vcc vcc vb_driver ib_driver vcc 0 pa60_driver

* detector current equal to the dac current, as when the loop doubles the bias
idouble 0 ib_output pwl(0 0 3.4u 0 3.41u 500u)

.save i(vsense) v(ib_output) v(vcc) i(vsense_driver) i(vsupply_dac) i(vsupply_adaptive) i(vcollector)
.tran 1n 3.5u

.control
set num_threads=1
option method=gear reltol=1e-4
run
linearize i(vsense) v(ib_output) v(vcc) i(vsense_driver) i(vsupply_dac) i(vsupply_adaptive) i(vcollector)
let ib = vector(32)
let iq = vector(32)
let k = 0
while k < 32
  let ib[k] = i(vsense)[k * 100 + 95]
  let iq[k] = -i(vcollector)[k * 100 + 95] * 1e3
  let k = k + 1
end
let ib_ua = ib * 1e6
let lsb = (ib_ua[31] - ib_ua[0]) / 31
let steps = ib_ua[1,31] - ib_ua[0,30]
let dnl = steps / lsb - 1
let dnl_min = minimum(dnl)
let dnl_max = maximum(dnl)
let step_min = minimum(steps)
let code16 = ib_ua[16]
let code0 = ib_ua[0]
let code31 = ib_ua[31]
let doubled = i(vsense)[3495] * 1e6
let single = i(vsense)[3295] * 1e6
let vsd_single = v(vcc)[3295] - v(ib_output)[3295]
let vsd_double = v(vcc)[3495] - v(ib_output)[3495]
let iq_closed = -i(vcollector)[3295]
let iq_open = -i(vcollector)[3395]
let open_shift = (iq_open / iq_closed - 1) * 100
echo "code  ib_output_ua  output_pair_ma"
let k = 0
while k < 32
  let x = ib_ua[k]
  let y = iq[k]
  echo "$&k $&x $&y"
  let k = k + 1
end
echo "code 0 $&code0 ua, code 16 $&code16 ua, code 31 $&code31 ua"
echo "mean lsb $&lsb ua, smallest step $&step_min ua, dnl from $&dnl_min to $&dnl_max lsb"
echo "code 16 with the reference current doubled: $&doubled ua against $&single ua"
echo "pmos vsd $&vsd_single v, doubled $&vsd_double v"
let driver_ua = i(vsense_driver)[1695] * 1e6
let dac_ma = -i(vsupply_dac)[1695] * 1e3
let dac31_ma = -i(vsupply_dac)[3195] * 1e3
let adaptive_ma = -i(vsupply_adaptive)[1695] * 1e3
echo "ib_driver $&driver_ua ua at code 16"
echo "supply current of the dac $&dac_ma ma at code 16, $&dac31_ma ma at code 31"
echo "supply current of the adaptive bias $&adaptive_ma ma without drive"
let droop = (1 - doubled / single) * 100
echo "output pair current moves $&open_shift % when adaptive_en falls"
echo "lsb_ua = $&lsb"
echo "dnl_worst_lsb = $&dnl_min"
echo "code16_ua = $&code16"
echo "doubled_droop_pct = $&droop"
echo "open_shift_pct = $&open_shift"
.endc

.end
