pa60 bias dac through the drawn core: output pair current against code, then at code 16 the loop opened and the reference current doubled

* codes 0 to 31, 200 ns each, then code 16 for three phases
* the step to code 16 switches every bit, and the output pair takes over 100 ns to recover from it
vcode0 drive0 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd}
+ 800n {vdd} 800.1n 0 1000n 0 1000.1n {vdd} 1200n {vdd} 1200.1n 0 1400n 0 1400.1n {vdd}
+ 1600n {vdd} 1600.1n 0 1800n 0 1800.1n {vdd} 2000n {vdd} 2000.1n 0 2200n 0 2200.1n {vdd}
+ 2400n {vdd} 2400.1n 0 2600n 0 2600.1n {vdd} 2800n {vdd} 2800.1n 0 3000n 0 3000.1n {vdd}
+ 3200n {vdd} 3200.1n 0 3400n 0 3400.1n {vdd} 3600n {vdd} 3600.1n 0 3800n 0 3800.1n {vdd}
+ 4000n {vdd} 4000.1n 0 4200n 0 4200.1n {vdd} 4400n {vdd} 4400.1n 0 4600n 0 4600.1n {vdd}
+ 4800n {vdd} 4800.1n 0 5000n 0 5000.1n {vdd} 5200n {vdd} 5200.1n 0 5400n 0 5400.1n {vdd}
+ 5600n {vdd} 5600.1n 0 5800n 0 5800.1n {vdd} 6000n {vdd} 6000.1n 0 6200n 0 6200.1n {vdd}
+ 6400n {vdd} 6400.1n 0)
rcode0 drive0 code0 200
vcode1 drive1 0 pwl(0 0 400n 0 400.1n {vdd} 800n {vdd} 800.1n 0 1200n 0 1200.1n {vdd}
+ 1600n {vdd} 1600.1n 0 2000n 0 2000.1n {vdd} 2400n {vdd} 2400.1n 0 2800n 0 2800.1n {vdd}
+ 3200n {vdd} 3200.1n 0 3600n 0 3600.1n {vdd} 4000n {vdd} 4000.1n 0 4400n 0 4400.1n {vdd}
+ 4800n {vdd} 4800.1n 0 5200n 0 5200.1n {vdd} 5600n {vdd} 5600.1n 0 6000n 0 6000.1n {vdd}
+ 6400n {vdd} 6400.1n 0)
rcode1 drive1 code1 200
vcode2 drive2 0 pwl(0 0 800n 0 800.1n {vdd} 1600n {vdd} 1600.1n 0 2400n 0 2400.1n {vdd}
+ 3200n {vdd} 3200.1n 0 4000n 0 4000.1n {vdd} 4800n {vdd} 4800.1n 0 5600n 0 5600.1n {vdd}
+ 6400n {vdd} 6400.1n 0)
rcode2 drive2 code2 200
vcode3 drive3 0 pwl(0 0 1600n 0 1600.1n {vdd} 3200n {vdd} 3200.1n 0 4800n 0 4800.1n {vdd}
+ 6400n {vdd} 6400.1n 0)
rcode3 drive3 code3 200
vcode4 drive4 0 pwl(0 0 3200n 0 3200.1n {vdd})
rcode4 drive4 code4 200

vsupply vcc 0 {vdd}
venable enable 0 pwl(0 {vdd} 6.6u {vdd} 6.601u 0 6.8u 0 6.801u {vdd})
radaptive enable adaptive_en 1k

* drawn core with no rf: driver and output pair bases on their feeds, collectors on their own supplies
xcore vb_driver vb_driver vb_driver driver_collector driver_collector vb_out vb_out vb_out collector collector
+ code0 code1 code2 code3 code4 adaptive_en vcc 0 pa60_core
vcollector collector 0 {vdd}
vdriver driver_collector 0 {vdd}

* detector current equal to the dac current, as when the loop doubles the bias
idouble 0 xcore.ib_output pwl(0 0 6.8u 0 6.81u 500u)

.save v(xcore.ib_output) v(vcc) i(vsupply) i(vdriver) i(vcollector)
.tran 1n 7u

.control
set num_threads=1
option method=gear reltol=1e-4
run
linearize v(xcore.ib_output) v(vcc) i(vsupply) i(vdriver) i(vcollector)
let iq = vector(32)
let k = 0
while k < 32
  let iq[k] = -i(vcollector)[k * 200 + 195] * 1e3
  let k = k + 1
end
let iq_ua = iq * 1e3
let lsb = (iq_ua[31] - iq_ua[0]) / 31
let steps = iq_ua[1,31] - iq_ua[0,30]
let dnl = steps / lsb - 1
let dnl_min = minimum(dnl)
let dnl_max = maximum(dnl)
let step_min = minimum(steps)
let code16 = iq[16]
let code0 = iq[0]
let code31 = iq[31]
let doubled = -i(vcollector)[6995] * 1e3
let single = -i(vcollector)[6595] * 1e3
let vsd_single = v(vcc)[6595] - v(xcore.ib_output)[6595]
let vsd_double = v(vcc)[6995] - v(xcore.ib_output)[6995]
let iq_closed = -i(vcollector)[6595]
let iq_open = -i(vcollector)[6795]
let open_shift = (iq_open / iq_closed - 1) * 100
echo "code  output_pair_ma"
let k = 0
while k < 32
  let y = iq[k]
  echo "$&k $&y"
  let k = k + 1
end
echo "output pair code 0 $&code0 ma, code 16 $&code16 ma, code 31 $&code31 ma"
echo "mean lsb $&lsb ua, smallest step $&step_min ua, dnl from $&dnl_min to $&dnl_max lsb"
echo "code 16 with the reference current doubled: output pair $&doubled ma against $&single ma"
echo "dac output pmos vsd $&vsd_single v, doubled $&vsd_double v"
let driver_ma = -i(vdriver)[3395] * 1e3
let core_ma = -i(vsupply)[3395] * 1e3
let core31_ma = -i(vsupply)[6395] * 1e3
echo "driver pair $&driver_ma ma at code 16"
echo "core supply current without the collectors $&core_ma ma at code 16, $&core31_ma ma at code 31"
echo "output pair current moves $&open_shift % when adaptive_en falls"
echo "iq_lsb_ua = $&lsb"
echo "iq_dnl_worst_lsb = $&dnl_min"
echo "iq_code16_ma = $&code16"
echo "open_shift_pct = $&open_shift"
.endc

.end
