Adaptive bias design notes
==========================

These failures were met in the envelope bench on the schematic at tt, with the RF cells as first
drawn.

Centre-tap resonance near the carrier
-------------------------------------

The first cut filtered vb_out with 0.38 pF of cap_cmim to ground. With the 30 pH feed to the
interstage centre tap and the 0.6 pF decoupling there, it formed a parallel resonance near 60 GHz in
the common mode. Under -20 dBm of drive a 65 GHz tone grew on vb_out to 0.2 V within 1 ns and the
output pair current climbed past 40 mA, with the loop open as well as closed. The capacitor was
removed, so the centre-tap decoupling alone holds vb_out at RF. The tone was then gone, and the
ripple at 60 GHz on vb_out was 12 mV at -20 dBm of drive.

Detector driven into saturation
-------------------------------

The 37 fF coupling capacitor put three quarters of the collector swing on the detector bases. At
-5 dBm of drive the bases reached 1.39 V against 0.6 V on the detector collectors, the base-collector
junctions conducted, and the transient stalled in the detector with a timestep too small. A 54 fF
cap_cmim from each base to ground first divided the swing to a third.

Detector load fed a 48 GHz oscillation
--------------------------------------

With the divided detector the envelope bench at tt showed a tone near 48.6 GHz on rf_out that grew
over the transient, to 0.18 V at -20 dBm and 0.35 V at -15 dBm of drive, in both loop modes. It is
quenched near saturation and absent at slow_cold. With the detector's coupling capacitors grounded
the tone stayed at 2 mV and 17 mV, so the RF stages alone are close to oscillating there and the
detector's capacitive load on the collectors pushes them over. The divider capacitors were removed,
the coupling capacitors cut to 9 fF, and a 260 ohm base stopper put in front of each detector
device. The tone then fell to 7 mV and 34 mV at the same drives over a short run. Over the full envelope
run it still grew, to 0.26 V at -8 dBm and 0.37 V at -11 dBm late in the run, so the loop gain and
settling measured at tt are taken with the oscillation present. The remaining margin belongs to the
RF stages.

Base current of the output pair unloads the reference
-----------------------------------------------------

Every base current drawn from vb_out comes out of the reference npn. Near saturation the output
pair's base-collector junctions conduct on the collector troughs, and the rectified base current
grows to several hundred microamperes. At -5 dBm of drive the reference current fell to about a
quarter of its idle value with the loop open and to about a third with it closed, and vb_out fell
from 0.87 V to 0.73 V. The detector, which adds at most a few hundred microamperes, cannot hold the
bias up against this, so near saturation the loop lowers the bias instead of raising it. A feed of
vb_out that sources base current from vcc (a follower needs a second Vbe, which 1.14 V does not
leave) or a detector several times stronger would be needed.

Simulator settings
------------------

With reltol=1e-4 the transient stalled near 0 dBm of drive in the output pair's self-heating, so the
envelope bench runs with reltol=1e-3. The injected pulse is 40 uA, about 7 mV on the reference
emitters, well above the error this tolerance leaves. Even so, the closed-loop run at fast_cold
stalled at -8 dBm of drive in the output pair (timestep too small at 4.37 ns), and above -8 dBm it
stalled at tt as well, so the bench stops its drive at -8 dBm.

Settling of a step that barely moves vb_out
-------------------------------------------

With the 9 fF coupling the loop holds vb_out nearly still at slow_cold: from -20 dBm to -8 dBm of
drive it moved by about 1 mV, against 10 mV with the divided detector. The 10% band is then 0.1 mV,
below the residual ripple of the period-averaged node, and the envelope bench reports the step as
unsettled. At tt the same check failed on the step up, where the 48 GHz tone rides on vb_out.

Loop opened and closed within one transient
-------------------------------------------

The envelope_samples bench measures the loop gain with the loop closed and then open in one
transient. Closing the loop within a run does not work: with adaptive_en raised at 5.4 ns, the
reference emitters stayed at their open-loop level through the next 8 ns, because the detector bias
recharges through its long rppd feed (222 um by 0.5 um) into the two Nx = 10 diodes. Opening is
fast, since the enable NMOS discharges the bias, but the detector bases follow through their rppd
feeds (19.3 um by 0.5 um), and the reference emitters took about 1.5 ns to settle within about
0.5 mV. With 3 ns fits even that was too short (next section), so both envelope benches now run the
closed and the open loop in two transients.

Time step near saturation
-------------------------

At fast_cold and -8 dBm of drive the level of the reference node depends on the time step. Over
the same 2.6 ns with the loop closed, the reference emitters settled at 95 mV with the PWL carrier
of the envelope bench (16 points a period, 0.5 ps), 68 mV with 32 points a period and 0.25 ps, and
at 132 mV, 128 mV and 109 mV with a smooth carrier from a B source at 1 ps, 0.5 ps and 0.25 ps. The
output power stayed between 10.4 and 10.7 dBm. At -20 dBm the same choices moved the injected step
by under 1%. The settling on the step up to -8 dBm is therefore uncertain (0.15 ns in the envelope
bench, 0.60 ns in envelope_samples at fast_cold). The drives between were not checked this way.

Slow step down after saturation
-------------------------------

With the detector biased near conduction (output compression notes) the envelope bench at tt gave
a loop gain of 0.37, a step up settling in 0.53 ns and a step down in 0.80 ns. The period-averaged
vb_out on the step down from -8 dBm to -20 dBm of drive first jumps 14 mV above its earlier level,
because the output pair's rectified base current, drawn from the reference through vb_out in
saturation, stops at once. It then falls to its final value with a time constant near 0.3 ns, set
by the reference npn's small-signal resistance (about 135 ohm with its scaled ballast) and the
capacitance on ib_output and vb_out, stretched by the loop's 1/(1 - T). The 10% band of a 23 mV
step is 2.3 mV, so the overshoot alone costs most of the 0.5 ns.

Three changes were tried on a copy of the tt envelope deck, each alone:

.. table:: Settling trials, envelope bench deck at tt, schematic

   ==================================================== =========== ============
   change                                               step up     step down
   ==================================================== =========== ============
   none                                                 0.53 ns     0.80 ns
   reference npn without self-heating (selft = 0)       0.45 ns     0.80 ns
   detector bias feed 2 kohm instead of 10 kohm         faster      0.80 ns
   interstage centre-tap decoupling 216 fF, not 600 fF  0.35 ns     0.68 ns
   ==================================================== =========== ============

Self-heating of the reference and the detector's coupling network are therefore not the cause of the
slow step down. A smaller centre-tap capacitor helps both steps, but the overshoot from the base
current remains. A source for vb_out with a lower impedance than the diode-connected reference, or
a base-current path that does not pass through the reference, is what the step down needs.

Envelope samples at fast_cold
-----------------------------

At fast_cold -20 dBm of drive already brings the output within 1.5 dB of saturation, and the step
from -20 dBm to -8 dBm moved the period-averaged vb_out by only 3 mV to 10 mV in the
envelope_samples deck (41 mV in the envelope bench with its PWL carrier). After the step down,
vb_out crept on by about 7 mV over 3 ns as the devices warmed, which is more than the 10% band, so 7
of 20 samples gave no settling figure. The bench now steps from -36 dBm, where the loop is near
idle, up to -20 dBm and down to -24 dBm. These steps move vb_out by about 110 mV and 34 mV.

The earlier drives of -18, -15 and -12 dBm lay in saturation, where the loop gain read negative.
At nominal fast_cold the loop gain peaks between -24 and -22 dBm of drive (0.35 and 0.30 in the
bench's deck, 0.37 and 0.26 with 1.5 ns pulses), and falls to 0.25 at -26 dBm and to about 0.1 at
-21 dBm. At -36 dBm it reads -0.09, because the closed-loop step is about 8% smaller than the open one
even where the detector hardly conducts.

Three settings of the deck were checked against longer or finer runs at nominal fast_cold:

- A 1 ps step lost 0.8 dB of gain against 0.5 ps and read the loop gain at -24 dBm 0.07 low.
  A 0.25 ps step moved the output by under 0.1 dB and the loop gain by up to 0.04 (at -22 dBm),
  at 1.7 times the CPU time, so the bench ran at 0.5 ps with gear integration. It now runs at 1 ps
  with trapezoidal integration (bench run time notes), which damps the tanks less than gear at
  0.5 ps.
- With the loop closed the reference emitters keep rising for about 1 ns after the pulse starts
  and decay as slowly after it ends. Open, they settle within 0.6 ns. A 0.6 ns pulse read the loop
  gain at -24 dBm as 0.28 against 0.37 with 1.5 ns, so the closed-loop pulses last 1.2 ns with
  0.8 ns after them (0.35).
- The figure depends on how the drive reached its level. In sample 12 the loop gain at -22 dBm was
  0.45 after a step up from -24 dBm and 0.40 after a step down from -20 dBm.

.. table:: envelope_samples bench, 20 mismatch samples at fast_cold, schematic

   ================================= ========== ==========
   figure                            least      largest
   ================================= ========== ==========
   largest loop gain of three drives 0.28       0.45
   settling on the step up           0.49 ns    0.75 ns
   settling on the step down         0.37 ns    0.56 ns
   output at -24 dBm of drive        4.1 dBm    7.9 dBm
   ================================= ========== ==========

The step up is the slower one in every sample, and 19 samples exceed the 0.5 ns of the project's
row (0.60 ns at nominal fast_cold). The slowest samples are those of highest loop gain and lowest
gain, whose loop gain peaks at -22 dBm or above, at the top drive. A run of sample 12 with drives of
-21 and -20 dBm gave 0.41 and 0.28, so the three drives still found its peak within the spread of
the method.

Time constant of vb_out
-----------------------

The reference npn drives vb_out through RF, so the envelope response of vb_out is set by the
reference's small-signal resistance and the capacitance on ib_output and vb_out. A small-signal
current into ib_output at tt with no drive saw 150 ohm from 0.1 to 1 GHz (165 ohm below 30 MHz)
and one dominant pole near 1.0 GHz, a time constant of 0.15 ns. The resistance is the emitter
resistance of the two reference devices (about 52 ohm at 500 uA) in series with their ballast
(100 ohm). The ballast sets the ratio to the output arrays, so it cannot be cut. The capacitance
at 1 GHz was 1.03 pF, made up as in the table.

.. table:: Capacitance on ib_output and vb_out at 1 GHz, tt, no drive, schematic

   ================================================================== ========
   source                                                             C
   ================================================================== ========
   bias DAC output mirror XMPO1 to XMPO4, gate overlap and drain      340 fF
   interstage centre-tap decoupling xdec_is_sct (12 by 12 um)         216 fF
   trim comparator's vb_out pin, pass switch MPASS and sampler gates  185 fF
   output pair bases through the feed, and the wire loads             220 fF
   detector mirror output MPM2, bleed sinks and the reference itself  60 fF
   ================================================================== ========

A 40 uA step into ib_output at idle took 0.42 ns to settle within 10% before any loop gain. The
DAC mirror's gate node adds a 3% tail of a few nanoseconds through the overlap capacitance of
XMPO1 to XMPO4, so the same step judged over 11 ns took 0.49 ns. The detector mirror node g had
460 ohm and about 160 fF at idle, a pole near 2.1 GHz (75 ps), and a current gain of 0.87. The loop
then stretches the main pole by 1/(1 - T).

The steps of the envelope bench are large, and a second current acts on vb_out. On the step down
from -8 dBm to -20 dBm at tt, the output pair's base current through the feed fell from 223 uA to
-59 uA within 0.15 ns and came back to 13 uA by 0.8 ns, faster than the detector mirror's output
fell. vb_out first rose by 13.5 mV, a third of the step, and then fell with a time constant near
0.19 ns. On the step up the detector bases sagged by 15 mV (vdet by 7 mV) and recovered over
several nanoseconds, which leaves a slow tail in the detector current.

The trials below ran on copies of the decks that the benches wrote: the tt envelope deck with the
loop closed up to the end of the step down, and the envelope_samples deck at nominal fast_cold up
to the end of the step down. Both read the settling exactly as the benches do, and each change
was added to the removal of xdec_is_sct unless the row says otherwise.

.. table:: Settling trials (up and down), schematic

   ============================================================= ============= =============
   change                                                        tt            fast_cold
   ============================================================= ============= =============
   none (full benches)                                           0.41, 0.60 ns 0.56, 0.41 ns
   xdec_is_sct cut to 8 by 8 um, alone                           0.43, 0.59 ns
   xdec_is_sct removed, alone                                    0.33, 0.54 ns 0.49, 0.34 ns
   bleed raised 1.5 times (RBB 45 um)                            0.32, 0.53 ns
   RF 10 ohm (rppd 25 by 0.7 um)                                 0.32, 0.52 ns 0.47, 0.33 ns
   RF 4.2 ohm (rppd 60 by 0.7 um)                                0.31, 0.51 ns 0.47, 0.32 ns
   RF 4.2 ohm and detector bias feeds 2 kohm (RBP, RBN 3.9 um)   0.37, 0.54 ns 0.47, 0.35 ns
   RF 4.2 ohm and detector mirror halved (MPM1, MPM2 30 um)      0.31, 0.46 ns 0.48, 0.31 ns
   RF 4.2 ohm and bleed doubled (RBB 34 um)                      0.30, 0.495   0.45, 0.33 ns
   DAC gate node held by an ideal 20 pF (probe only)             0.33, 0.55 ns
   trim comparator left out (probe only)                         0.27, 0.44 ns
   ============================================================= ============= =============

The copy of the tt deck read the kept change (RF 4.2 ohm) at 0.508 ns on the step down, where the
full bench read 0.509 ns. The halved mirror shrank the step on vb_out by 14% at tt and 8% at
fast_cold, so part of its gain is a lower loop gain. The doubled bleed costs 0.22 mA of supply.
Neither was kept, and the detector's bias feed stays at 10 kohm.

The best change removes the interstage centre-tap decoupling and cuts RF from 25 ohm to 4.2 ohm
(rppd 60 by 0.7 um). The reference node's capacitance then holds vb_out at RF through the feed, and
the ripple at 120 GHz on vb_out at -8 dBm of drive fell from 11.7 mV to 4.7 mV in the envelope
bench at tt. The change has not been taken into the cells, because it was run on the schematic
only, and the drawn core must follow the wider RF (the layout script's feedback constant) before
the extracted core can be judged with it.

.. table:: Benches before and after the change, schematic

   ===================================================== =============== ===============
   figure                                                before          after
   ===================================================== =============== ===============
   envelope at tt, settling up and down                  0.407, 0.601 ns 0.308, 0.509 ns
   envelope at tt, loop gain                             0.22            0.22
   envelope_samples at nominal fast_cold, settling       0.556, 0.407 ns 0.470, 0.323 ns
   envelope_samples at nominal fast_cold, loop gain      0.20            0.23
   stability at fast_cold, common-mode K and mu          3.05, 1.135     2.51, 1.136
   stability at fast_cold, differential K and mu         3.49, 1.070     3.48, 1.070
   ===================================================== =============== ===============

The quiet bench gave -260 dBm at rf_out and -126 dBV on the worst internal node at tt after the
change (-259 dBm and -132 dBV at fast_cold), and the common-mode K stayed at 2.50 or more with l_feed from 20 to 45 pH at fast_cold.
At tt the trim now ends one code lower (15), because vb_out no longer drops across 25 ohm.

With the change the step down at tt still misses the specification's 0.5 ns by about 10 ps, and
the samples at fast_cold were not run. The remaining capacitance lies outside this cell. Leaving the trim
comparator's vb_out pin out gave 0.44 ns at tt, so a smaller pass switch or sampler gates on
vb_out would close the gap. The bias DAC's output mirror is the largest single load.

Mirror ratio at low supply
--------------------------

The detector mirror's output device (MPM2) sits between vcc and ib_output, about 0.22 V at 1.14 V
and -20 C, while its diode (MPM1) sits at its own source-gate voltage of 0.5 V to 0.66 V. With
0.15 um channels the output then carries only 0.70 to 0.76 of the diode current at slow_cold,
against 0.93 to 0.95 at fast_cold, so the loop is weakest where the output pair needs it most.
Doubling both widths did not help, since the loss is channel-length modulation, not triode. A PMOS
cascode between the diode's drain and the detector collectors, with its gate one source-gate voltage
below ib_output, holds the diode's drain near ib_output. The first shift device (4 um by 0.15 um at
20 uA) put the diode into triode before the output at high current, so the ratio rose above 1 and
fast_cold expanded by 3.7 dB at 7.7 dBm of output. A 1 um shift device keeps the ratio near its
nominal value. The change was not taken into the cell, because the corner spread of the detector's
lift is larger than the mirror's share of it (output compression notes).

Adaptive gain on the samples of lowest and highest loop gain
------------------------------------------------------------

In the CI run at 48d2374 (extracted core) the envelope_samples bench at fast_cold gave its lowest
largest loop gain in sample 17 (0.158) and its highest in sample 8 (0.208). The adaptive bench was
run on those two dies with ``make adaptive_seeds ADAPTIVE_SEEDS=17,8``, which hands each run the
sample's own mismatch seed. Each trim ended on the same code and current as in the CI run's
envelope_samples bench (code 8 at 7.995 mA and code 6 at 7.695 mA), so the dies are the same.

.. table:: Adaptive bench at fast_cold on two mismatch samples, extracted core

   ============================= ============== ============ ============
   sample (loop gain)            closed (dBm)   open (dBm)   gain (dB)
   ============================= ============== ============ ============
   17, lowest (0.158)            3.09           1.81         1.27
   8, highest (0.208)            2.17           0.95         1.22
   ============================= ============== ============ ============

Both stay below the plan's 3 dB and the specification's 2 dB, which the specification sets at tt
only. The command exits non-zero because the records configuration's own row (at least 2 dB) is
missed.

Loop gain from fitted time constants
------------------------------------

A closed loop of gain T answers a current step with the open-loop time constant stretched by
1/(1 - T), so at T = 0.8 it has moved only two thirds of its way after 1 ns. The loop gain read from
means 0.8 ns into a 1.2 ns pulse therefore stayed near 0.55 whatever the loop, and the rows could
not fail. The envelope benches now hold the 40 uA step into ib_output for 3 ns at each drive, once
with the loop closed and once open, fit each period-averaged emitter response with a first-order
step from the mean of the 0.3 ns before it, and read T = 1 - r_closed / r_open from the two rates.
A fit whose rms residual exceeds 5% of its amplitude is refused, and a loop that holds or grows
reads 1 or more. Synthetic loops of T = 0.5, 0.8 and 0.95 read within 0.03 in the unit tests.

Opening the loop within the run left the reference emitters still moving after 3 ns, so the open
fits come from a second transient that starts open. A slope fitted to the short lead and carried
across 3 ns swung the loop gain at -22 dBm from -0.32 to 0.07 as the settle before the step went
from 1.0 ns to 3.0 ns, so the baseline is the lead's mean alone. Each closed-loop step follows either
a drive change with no release or a rise in drive, because the slow falling tail of a release read
the closed loop as fast and T low.

At fast_cold and -8 dBm of drive the open-loop response is not first order on trapezoidal steps
(rms residual 15% of its amplitude at 1 ps and 7.4% at 0.5 ps, against 2.7% with gear at 0.5 ps),
and rf_out carries a 40 GHz tone of about 1 mV at that drive under either method. The fit refuses it,
so the envelope bench prints no loop gain at fast_cold (pending). Its fits at tt read T from -0.02 at
-20 dBm to 0.20 at -11 dBm, with open-loop time constants of 0.22 ns to 0.24 ns and closed ones of
0.24 ns to 0.31 ns. At tt and -11 dBm a slower part of the closed response was still rising by
0.2 mV/ns at the end of the 3 ns, which a first-order fit leaves out within its 5% residual, so the
fitted T may read low where a second pole carries part of the loop's gain.

Open-loop settling of vb_out
----------------------------

The loop's 1/(1 - T) stretches the open-loop response of vb_out, so the output pair's bias must
first settle within 0.15 ns with the loop open. The vb_out_step records bench measures this. After
the trim search it holds adaptive_en low through its 1 kohm, terminates rf_in in 50 ohm with no
drive, and steps 40 uA into ib_output with a 10 ps edge 1 ns into the transient. The step is held
for 3 ns, and the bench reads the 10% settling of the period-averaged vb_out, the time constant of
a first-order fit over the held step, and the step's size. The transient runs with trapezoidal
integration at steps of at most 2 ps. A fit whose rms residual exceeds 5% of its amplitude gives no
time constant, and a lead that drifts by more than 2% of the step gives no figure at all.

The figures below come from the extracted core (Magic extraction of pa60_core, with the trim
comparator from its schematic), in the run of
``signoff sim records/pa60_records.toml vb_out_step --corner slow_cold,fast_cold,tt,slow_hot -j 2``
on a copy of cbdf430 with the bench added. The records row judges slow_cold and fast_cold only.

.. table:: Open-loop step of vb_out, 40 uA into ib_output, extracted core

   =========== ====== ============== ========== ==========
   corner      code   settling (ns)  tau (ns)   step (mV)
   =========== ====== ============== ========== ==========
   slow_cold   25     0.642          0.271      6.37
   fast_cold   8      0.525          0.220      5.63
   tt          16     0.601          0.255      6.33
   slow_hot    25     0.679          0.292      6.98
   =========== ====== ============== ========== ==========

The 0.15 ns bound is not met at any corner. The settling is close to 2.3 time constants at every
corner, as a single pole gives (the fits leave a residual of under 1%), so the open-loop time
constant must fall below about 65 ps, a quarter to a third of today's value.

Drives of the envelope bench
----------------------------

The envelope bench used to step between fixed drives of -20 dBm and -8 dBm at every corner. At
slow_hot, whose gain is 6.5 dB below tt, those steps moved vb_out by 1.2 mV and 1.4 mV, under the
2 mV that a settling judgement needs, while at fast_cold -8 dBm drove the output 7 dB into
compression and the open-loop fit there was refused. The bench now finds each corner's top drive in
the same run. After the trim search a rising staircase with the loop closed (-40, -16, -8 and 0 dBm,
0.5 ns each, 1 ps steps) gives the gain at each level, and the top is the drive at which the gain is
5 dB below its small-signal value, interpolated between the two levels either side. The four drives
are then spaced evenly in dB from -20 dBm to that top. At 3 dB of compression the inert loop of
slow_hot moves vb_out by about 1 mV, so the top is taken deeper, about 1 dB under saturation.

The figures below are single runs of ``signoff sim signoff/pa60.toml envelope --corner X -j 1`` on the
extracted core, on a loaded machine (five runs at once), with the drive plan as committed.

.. table:: Envelope bench with the top drive found at each corner, extracted core

   =========== ================ ============= ============= =============== ===============
   corner      top drive (dBm)  output (dBm)  loop gain     settling (ns)   vb_out step (mV)
   =========== ================ ============= ============= =============== ===============
   tt          -7.97            8.46          0.228         0.743           8.1
   slow_cold   -6.83            7.08          0.133         0.713           5.3
   slow_hot    -3.82            6.73          0.076         0.870           -3.9
   fast_cold   -13.32           9.52          0.332         0.693           18.7
   =========== ================ ============= ============= =============== ===============

Every corner now prints both figures. The output column is the closed loop's at the top drive, and
the vb_out step is the step up from -20 dBm. At slow_hot vb_out falls with drive, because the
output pair's base current outgrows the detector's current there. The staircase costs 54 s to 81 s
of cpu at these loads, about a tenth of the run.

At fast_cold the fits at the new drives are first order within the bench's 5% (open 0.5% to 1.0%,
closed 1.7% to 4.1%) with trapezoidal steps of 1 ps, so the bench keeps that integration. The same
run with gear integration read the output 0.4 dB to 0.8 dB lower at every drive, because gear at 60
points a period damps the carrier, left the closed fits' residuals at 1.0% to 3.7%, and took 40%
more cpu in the closed-loop transient (618 s against 442 s at the same load). The loop gains of the
two runs differ by up to 0.11 at a drive (0.332 against 0.292 at -17.77 dBm), which is the spread
that the closed fits' residual allows, and the largest reads 0.332 and 0.343. envelope_samples keeps
its fixed drives of -26 dBm to -22 dBm, which lie around the nominal peak of the loop gain at
fast_cold, and its fits were not refused.
