pa60 start-up after a 10 us supply ramp, code 16, no rf

* the coil models need pi, which this ngspice lacks in .param expressions
.param pi=3.141592653589793
.include $ROOT/spice/pa60.spice

.param tramp=10u tstop=14u
* the control block repeats tramp as 10e-6

* supply and logic levels ramp together, as the pad ring does
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vcc 0.05
vhigh high 0 pwl(0 0 {tramp} {vdd})

* code 16, adaptive loop closed, trim off, through driver resistance
rcode0 code0 0 200
rcode1 code1 0 200
rcode2 code2 0 200
rcode3 code3 0 200
rcode4 high code4 200
radaptive high adaptive_en 1k
rtrim trim_en 0 200
rtrimref trim_ref 0 1meg
ctrimhigh trim_high 0 10f

* rf ports terminated, no drive
rsource rf_in 0 50
rload rf_out 0 50

xdut rf_in rf_out vcc 0 code0 code1 code2 code3 code4 adaptive_en trim_en trim_ref trim_high pa60

.save l.xdut.xw_out_feed.lw#branch
.tran 10n {tstop}

.control
set num_threads=1
option method=gear reltol=1e-4
run
let iq = l.xdut.xw_out_feed.lw#branch
let npoints = length(iq)
let final = iq[npoints - 1]
let err = abs(iq / final - 1)

* last sample outside the 10% band, then interpolate its crossing
let k = npoints - 1
while k > 0
  if err[k] > 0.1
    break
  end
  let k = k - 1
end
let t0 = time[k]
let t1 = time[k + 1]
let tcross = t0 + (t1 - t0) * (err[k] - 0.1) / (err[k] - err[k + 1])
let delay = (tcross - 10e-6) * 1e6
if delay < 0
  let delay = 0
end

* a bias that never started leaves nanoamperes, which would settle at once
if final < 1e-3
  let delay = (time[npoints - 1] - 10e-6) * 1e6
  echo "the output pair carries under 1 mA at the end, so the bias did not start"
end
let iq_ma = final * 1e3
let last_us = tcross * 1e6
echo "final output pair current $&iq_ma mA, last outside the 10% band at $&last_us us"
echo "delay_us = $&delay"
.endc

.end
