Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan, and again after the
first changes. Each row below is a case that breaks the plan as first written, with its severity, the fix that the
design carries, and the test or run that covers it. Results name the run that produced them and the netlist it used.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - R1
     - A decision two clocks after the code change reads the previous trial through the two-flop synchronizer,
       so a part whose right code is 10 ends at 7, and 30 of 32 targets end wrong.
     - serious
     - Four clocks per bit: code change, two settling clocks, then the synchronized sample.
     - Logic testbench in Icarus, all 32 targets and the out-of-range cases with a comparator latency of 130 ns to 190 ns a trial (190 ns on code 8 after code 16, against 178 ns measured on the extracted core), mission mode, reset in the middle of a search and start glitches: 0 failures in 326 checks (CI run of 9bf1ccd). The planted fault that decides two clocks after the code change fails 136 of them.
   * - R2
     - The replica's base current (4 mA over beta) comes out of the reference current, so switching the replica off
       after trim raises the output current by 0.5% to 1.6%.
     - serious
     - A base-current sampler keeps the load on vb_out equal in both modes, and the replica's collector stays within
       50 mV of the output collectors.
     - Trim bench, 20 samples on each of tt, slow_cold and fast_cold, in the CI run before the detector change (schematic): output current with trim_en high against low within -0.18% to +0.13%, replica Vce 1.132 V to 1.152 V. Not printed again in the last whole run.
   * - R3
     - A 40 um2 comparator pair has 0.9% to 1.7% offset against the 0.4% budget.
     - serious
     - Comparator and reference mirror devices of 240 um2 or more.
     - Comparator input pair and its mirror are 240 um2 each. Trim bench in the CI run at 48d2374 (extracted core), 20 samples a process: trimmed current -4.4% to +3.5%. The recorded 60-sample run (doc/trim60.rst, schematic, cells before the neutralization change) gave -5.9% to +4.2%.
   * - R4
     - Codes 2 to 29 correct 79% to 139% of target, not 72% to 126%, so a slow die runs out of range.
     - serious
     - I_base is chosen from the measured untrimmed spread, and the trim bench prints every sample's code.
     - I_base is 34 base units. Trim bench in the CI run at 48d2374 (extracted core): codes 13 to 19 at tt, 22 to 29 at slow_cold and 5 to 10 at fast_cold over 20 samples, no trim_range; the system bench, which trims at the corner, ended on code 29 at slow_hot. The range has no margin at the slow end (listed in pending as dac_range).
   * - R5
     - A diode-connected detector mirror with long channels needs 0.85 ns to 10 ns to settle.
     - serious
     - Mirror channels of 0.2 um or less with a 100 uA standing bleed in both modes.
     - Detector mirror channels are 0.15 um with the bleed kept in both modes. Envelope bench in the CI run at c9bb704 (extracted core): settling 0.74 ns at tt, 0.70 ns at slow_cold and 0.66 ns at fast_cold, not measurable at slow_hot, where the steps move vb_out by under 2 mV. On the schematic the capacitance on ib_output and vb_out (1.03 pF, a third of it the DAC's output mirror) and the output pair's base current set the time constant; the best change tried (no interstage centre-tap decoupling, RF 4.2 ohm) reached 0.51 ns at tt on the schematic and is not yet in the cells (adaptive bias design notes). Listed in pending.
   * - R6
     - Removing the drive resets the detector whatever the loop gain, so a drive step cannot show T below one.
     - serious
     - Loop gain measured at constant drive by a current step into the reference node, and the compress sweep is run up and
       down.
     - Envelope bench in the CI run at c9bb704 (extracted core), loop gain from fitted time constants (R28): 0.20 at tt, 0.12 at slow_cold, 0.02 at slow_hot, not measurable at fast_cold. Compress bench with the 1 dB points interpolated, CI run of 81c3fb1: from below less from above -0.004 dB at tt, -0.009 dB at slow_cold, -0.007 dB at slow_hot and -0.127 dB at fast_cold, which misses the 0.1 dB project row (pending).
   * - R7
     - Common-mode oscillation leaves rf_out quiet through the balun's centre tap.
     - serious
     - Kicks in both modes, with tones watched on the collectors in both modes, vb_out and the centre taps.
     - Quiet bench in the CI run at c9bb704 (extracted core), kicked at 500 ns and read over 2.5 ns on 0.6 ps trapezoidal steps: rf_out at most -225 dBm and the largest internal tone at most -100 dBV at every corner. The copy with a raised feed inductance has not been made.
   * - R8
     - Each stage loses about 2.9 dB from tt to slow_hot, so the planned gain falls below 12 dB.
     - serious
     - About 20 dB at tt on the schematic, and the ac bench runs at slow_hot.
     - ac bench in the CI run at 48d2374 (extracted core): 21.8 dB at tt, 19.0 dB at slow_cold, 15.3 dB at slow_hot, 27.7 dB at fast_cold. The extracted response peaks at 54.5 GHz instead of 59 GHz at tt, because the extracted collectors and bases carry 10 fF to 16 fF more than the estimates (output compression notes).
   * - R9
     - A 5 mA driver compresses with the output pair.
     - serious
     - A 10 mA driver, and the compress bench prints the driver's own gain drop at the amplifier's OP1dB.
     - Compress bench in the CI run at 48d2374 (extracted core): the driver's own gain changes by -0.22 dB at tt, -0.06 dB at slow_cold, -0.03 dB at slow_hot and -0.51 dB at fast_cold at the amplifier's 1 dB point, which lies low (1.1 dBm at tt), so the driver is not the limit there.
   * - R10
     - A global 0.4 ps maximum step makes the system transient take hours.
     - serious
     - No global maximum step, so the RF window is resolved by the source.
     - System bench in the CI run at c9bb704 (extracted core): 59 s to 67 s of CPU at every corner, within the plan's 2 minutes. Its gain at tt (20.75 dB) lies 1.0 dB below the ac bench (21.77 dB).
   * - R11
     - A constant-gm reference squares the rppd spread.
     - minor
     - A reference current that goes as 1/R.
     - The DAC reference sums a delta-Vbe over rppd term and a Vbe over rppd term. Drift bench in the CI run at 48d2374 (extracted core): -0.92% to +0.48% from -20 C to 85 C at every corner.
   * - R12
     - A 1.5 ns RF window sees about a quarter of the 1.4 K self-heating rise.
     - minor
     - A 30 ns drive run bounds the error once.
     - Thermal-window record outside CI (``make thermal_window``, records configuration, extracted core, tt, run of
       commit 345f5af): against 30 ns into the hold at 6 dBm out, the 1 ns window reads the gain 0.105 dB low, the phase
       0.50 degrees off and the supply current 1.25% low, inside the record's 0.3 dB (self-heating notes, datasheet).
   * - R13
     - Detector and reference mismatch take a +2 sigma die's loop gain to 0.87 and its settling to 0.8 ns, unseen
       by rows without samples.
     - serious
     - Four detector instances a side, two reference instances with scaled ballast, nominal T at most 0.55,
       mismatch rows on the envelope bench.
     - Four degenerated detector instances a side and two reference instances. The envelope_samples bench was reworked so that every sample gives a figure: drives of -26, -24 and -22 dBm around the nominal peak of the loop gain at fast_cold, steps from -36 dBm up to -20 dBm and down to -24 dBm. On the schematic all 20 samples at fast_cold measured: loop gain 0.28 to 0.45 (met), settling 0.49 to 0.75 ns (19 samples above 0.5 ns). In the CI run at c9bb704 (extracted core), with the loop gain from fitted time constants: all 20 samples measured, loop gain 0.10 to 0.25 (met) and settling 0.69 to 0.72 ns (every sample missed). Outside CI the adaptive bench on the samples of lowest and highest loop gain (17 and 8) gave 1.27 dB and 1.22 dB at fast_cold (adaptive bias notes). Listed in pending where missed.
   * - R14
     - Four leaves drawn apart leave their wiring without DRC, LVS or extraction.
     - serious
     - One drawn core cell with its own analog configuration, and the models configuration simulates it extracted.
     - pa60_core is drawn by one Magic script and signoff/pa60_core.toml passes: zero DRC errors, an LVS match, core_gain met at every corner, and the planted missing via in the output pair's emitter return fails LVS. signoff/pa60.toml lists pa60_core with its layout and the comparator, so every bench of the CI run at 48d2374 simulated the extracted core. Labels on the reference and first output emitters keep the benches' probes under their schematic names.
   * - R15
     - The trimmed-gain row cannot run in the core's own configuration, and a deck at 85 C trims at 85 C.
     - serious
     - Command benches trim at 27 C and 1.2 V, then measure at the corner, and core_gain uses the code nearest target.
     - Every RF bench is a command that trims at 27 C and 1.2 V and then measures at the corner, and prints the code. core_gain sweeps the code at 27 C and 1.2 V and takes the one nearest 8.0 mA: codes 13, 21, 21 and 6 at tt, slow_cold, slow_hot and fast_cold on the drawn core.
   * - R16
     - A schematic-only fault patch is not seen once benches simulate the extracted core.
     - serious
     - Circuit faults inside the core patch the schematic and the layout script, and redraw the core.
     - Both circuit faults (neutralization to the own collector, detector mirror output on vss) are one patch each to a leaf schematic and to the layout script's lines for the same connection, and their build (make -B netlists layout) redraws the core. The detector fault also drops the layout script's channel track that carried the moved net. CI run of 9bf1ccd, extracted core: the neutralization fault was caught by mu_differential (0.005 to 0.18 at the four corners), the detector fault by detector_current (1.79 uA to 2.06 uA), and the logic fault by logic_failures (136). The first CI run of the detector fault failed its build, because two fault builds at once raced on fixed file names that the kit's PCell library writes in the temporary folder, and each layout build now has its own.
   * - R17
     - A model bench that lists leaf cells cannot run once only the core is listed.
     - serious
     - The model bench lists the core and the comparator and characterizes stages through the core's ports.
     - The model bench lists pa60_core and the comparator, characterizes the stages from one closed-loop and one loop-open staircase through the core's ports and the top level's coils, and brackets the transistors' OP1dB around the model's prediction. Model less transistor OP1dB on the extracted core, CI run of 9bf1ccd: -0.23 dB at tt, -0.12 dB at slow_cold, -0.11 dB at slow_hot and -0.32 dB at fast_cold, within the 1 dB of model_agreement.
   * - R18
     - A square-law detector needs T near 1 to double the current, and its T grows 41% in the cold.
     - serious
     - rppd degeneration makes the detector nearly linear, with T at most 0.55 at every corner.
     - rppd degeneration (650 ohm) on four detector instances a side, biased near conduction. On the schematic T was at most 0.52 and adaptive_gain 8.70 dB at tt. On the extracted core (CI run at 48d2374) adaptive_gain is 0.55 dB at tt, missed, because the detector's base nets carry 28 fF of routing against the 24 fF coupling capacitors (output compression notes, seven attempts). Listed in pending.
   * - R19
     - Twenty full envelope samples and extraction push CI past 30 minutes.
     - serious
     - A short one-transient envelope_samples bench, while the full sweep stays at the nominal corners.
     - The envelope_samples bench is one transient a sample, about 2.7 CPU minutes on the schematic and 5.5 on the extracted core (one sample took 24), against the plan's 1.5. Every transient costs 1.7 to 3.1 times as much on the extracted core (README, run time). The CI run at 48d2374 took 69 min 23 s of wall time on 8 cores (480 CPU minutes). After R26 and R28 the bench runs two transients a sample with six 3 ns fits, and cost 204 s to 267 s a sample (77.7 CPU minutes) in the CI run at c9bb704, against a budget of 50.
   * - S1
     - Detector mismatch with two instances and nominal T = 0.7 gives T = 0.87 at +2 sigma and settling near
       0.8 ns, and no row samples it.
     - serious
     - As R13.
     - As R13.
   * - S2
     - The core is never assembled, so its internal wiring gets no DRC, LVS or extraction, and op1db could pass
       without the extracted core.
     - serious
     - As R14.
     - As R14: every bench of the amplifier's configuration now runs on the extracted core.
   * - D1
     - With fast transistors and slow capacitors the output pair is over-neutralized (differential K -2.79, mu 0.477),
       and an inductance of 5 pH or more in each crossed neutralization line closes the usable window.
     - serious
     - Output neutralization capacitors cut from 4.5 um to 4.1 um, the middle of a window of about 7% in
       capacitance. The crossed lines (27 pH to 31 pH estimated) are not yet short enough.
     - Stability bench at the three crossings on the schematic after the change: differential K at least 3.16 and mu at least 1.058. In the CI run at 48d2374 (extracted core) differential K is at least 2.93 and mu at least 1.068. With 15 pH in every branch no pair of capacitor sides held fast_cold and the crossing (stability notes). Listed in pending as neutralization_inductance.
   * - D2
     - The extracted detector base nets carry 28 fF of routing against the 24 fF coupling capacitors, so the
       detector's drive is halved and the adaptive loop adds almost nothing.
     - serious
     - Not fixed. A larger coupling capacitor loads the collectors, and retuned coils did not move the 1 dB point.
       The coupling capacitors must move beside the detector, so that the long line runs on the collector side.
     - Compress and adaptive benches in the CI run at 48d2374 (extracted core): OP1dB 1.10 dBm at tt, adaptive gain 0.55 dB. Seven attempts on the extracted core in the output compression notes. Listed in pending.
   * - R20
     - The stability rows pass only because the extraction carries no inductance. With 27 pH to 31 pH of crossed
       neutralization line in series with each capacitor, differential K falls to 0.02 at tt and -2.84 at slow_hot.
     - serious
     - Every RF bench of the extracted core inserts 1 pH per um of each drawn line, with its loss at Q = 15, in series
       with every neutralization capacitor, and the stage gets the damping or the shorter crossing that keeps K above 1.
     - Open. The insertion (pa60meas.lines, unit-tested) is built and run once by the records configuration's line_sweep bench
       on the extracted core, outside CI: with the lines as drawn the differential K is 0.02 at tt, -3.30 at slow_cold, -2.65
       at slow_hot and 0.74 at fast_cold, mu below 1 at every corner, and half the inductance holds every corner (stability
       notes). An ideal series resistance of 3 ohm to 24 ohm in each line, with 0.85 to 1.15 times the capacitance, held
       every corner in no case that was run (same notes), so damping alone does not mend it. No bench of the amplifier's
       configuration applies the insertion yet. Listed in pending as neutralization_inductance.
   * - R21
     - The detector's base nets carry 28 fF of routing against 24 fF coupling capacitors, which halves its drive.
     - serious
     - Coupling capacitors at the detector's bases, with the collector sense lines carrying the distance.
     - Open. Same case as D2, listed in pending under op1db and adaptive_gain.
   * - R22
     - The detector's strength follows the supply and the rppd corner.
     - serious
     - Detector idle bias from a copy of the trimmed reference current, and a mirror that holds its ratio within 5%
       from 1.14 V to 1.26 V.
     - Open. Not built.
   * - R23
     - A collector detector follows the output power, while the lift needed follows the base swing, which is 2.5 times
       larger at slow_cold.
     - serious
     - A loop-open run of the detector current at a fixed collector swing sets the strength where the lift is needed.
     - Open. Not built.
   * - R24
     - The tanks were tuned for the schematic, and the extracted core peaks at 54.5 GHz.
     - minor
     - Coils retuned on the extracted core with the line inductance.
     - Open. Not built. With the drawn lines inserted (lines_rf records bench, extracted core, outside CI) the gain
       peaks at 57.5 GHz at tt instead of 54.6 GHz, still 2.5 GHz short of 60 GHz (output compression notes).
   * - R25
     - One unmeasurable figure voided the other figures of the same envelope run, so the loop gain printed nothing at
       tt and slow_hot.
     - serious
     - Each figure of the envelope and envelope_samples benches comes from its own measurement. One that cannot be
       measured is left out with its reason printed, and fails its own row alone.
     - Envelope bench in the CI run at c9bb704: bias_loop_gain printed 0.20, 0.12 and 0.02 at tt, slow_cold and slow_hot, where the settling could not be judged at slow_hot, and settling printed 0.66 ns at fast_cold, where the loop gain could not be measured. Each missing figure fails its own row (pending).
   * - R26
     - The whole CI took 480 CPU minutes and 69 minutes of wall time on 8 cores, which a 2-core machine cannot finish
       within CI's two hours.
     - serious
     - Each transient fitted to its figure (bench run time notes), with the budget table written first, and no corner,
       sample, row or fault dropped.
     - CI run at c9bb704 on a clean clone: 24 min 0 s of wall time on 8 cores and 174 CPU minutes, against 477 before and the aim of 160. With the model bench added, CI run of 81c3fb1 on a clean clone: 29 min 36 s of wall time and 215 CPU minutes, against the aim of 200 and the ceiling of 240, and 183 of them in the benches that the aim of 160 covers, so both aims are missed (README, run time, with the cost of each bench at each corner). envelope_samples takes 69.0 of them. The cost of one unchanged run moved by 10% to 30% between CI runs.
   * - R27
     - The DAC range does not cover the 60-sample untrimmed spread (codes 1 to 30 needed, 2 to 29 available).
     - serious
     - A larger LSB, about 2.2% of target, or a narrower spread, then I_base re-centred.
     - Open. Listed in pending as dac_range.
   * - R28
     - The loop gain came from means 0.8 ns into a current pulse, so a first-order loop of T = 0.8 read 0.52 to 0.61 and
       one of T = 1.0 read 0.53, and neither loop-gain row could fail. The compress bench's up/down difference was
       judged by no row.
     - serious
     - T = 1 - r_closed / r_open from first-order fits of the open- and closed-loop responses to a current step held
       3 ns or more. A project row holds the up/down difference of the 1 dB point within 0.1 dB at every corner.
     - Unit tests: synthetic first-order loops of T = 0.5, 0.8 and 0.95 read within 0.03, loops of T = 1.0 and 1.2 read 1.0 and 1.2, a closed response against the open one and a ringing response fail. CI run at c9bb704: loop gain 0.02 to 0.20 at three corners and 0.10 to 0.25 over 20 samples, and the up/down row printed at every corner. CI run of 81c3fb1: the same loop gains, and the up/down row at every corner (-0.127 dB at fast_cold, missed). The copy with the detector mirror tripled has not been run.
   * - R29
     - Detector bias and mirror fixes move the corner ratio of the loop's strength by at most 1.4 of the 2.2 needed.
     - serious
     - A loop-open run of the detector current at a fixed swing, with both slow corners at least 1.15 times fast_cold,
       or a term that tracks the HBT corner.
     - Open. Not built. The detector bench is that loop-open run at 0.3 V of collector swing, code 16, on today's detector:
       11.35 uA at tt, 9.02 uA at slow_cold, 6.72 uA at slow_hot and 20.21 uA at fast_cold (CI run of 81c3fb1), so the slow
       corners deliver 0.45 and 0.33 times fast_cold against at least 1.15.
   * - R30
     - vb_out's own pole (about 150 ohm on 1 pF) takes 0.42 ns to 0.58 ns to settle open-loop, which the settling
       budget left out.
     - serious
     - Open-loop settling of vb_out within 0.15 ns, with the capacitance that mission mode does not need taken off.
     - Open. The vb_out_step bench of the records configuration (40 uA into ib_output, loop open, no drive, extracted core,
       outside CI) gives the present figure: 10% settling 0.64 ns at slow_cold and 0.53 ns at fast_cold (0.60 ns at tt,
       0.68 ns at slow_hot), time constants of 0.22 ns to 0.29 ns, against the 0.15 ns of its records row (adaptive bias
       notes). Not met.
   * - R31
     - Line inductance in the stability benches alone would judge stability and compression on two circuits.
     - serious
     - One unit-tested insertion applied by every RF bench of the extracted core, with lengths from the layout script.
     - Open. The insertion is built and unit-tested (a longer crossing gives more inductance, a missing or repeated
       capacitor fails), but only records benches apply it, with lengths copied from the layout notes. The lines_rf
       records bench ran ac and compress with and without the drawn lines on the extracted core, outside CI: the gain at
       60 GHz rises by 1.1 dB at tt and 1.5 dB at slow_cold, the peak moves from 54.6 GHz to 57.5 GHz at tt, and OP1dB
       falls by 1.1 dB at tt (1.07 to -0.03 dBm) and 1.0 dB at slow_cold (output compression notes). Listed in pending as
       neutralization_inductance.
   * - R32
     - A fault on a row that misses cannot be counted, and windows alone cannot bring CI to its budget.
     - serious
     - The detector fault aims at a short project row that the unfaulted core passes. The budget table comes before any
       window change, and the 1.26 V drive run solves for the peak voltage alone.
     - The budget table and the measured cost of each bench are in the README, and the drive bench's run at 1.26 V
       solves only for the peak voltage. The detector fault (mirror output on vss, in the adaptive bias schematic and the
       layout script) is caught by the project row detector_current: 1.8 uA to 2.1 uA with it against 6.7 uA to 20.2 uA
       without (limit at least 5 uA), in single runs of the detector bench at the four corners, and 1.79 uA to 2.06 uA over the four corners in the CI
       run of 9bf1ccd. Its entries on adaptive_gain and on the model's adaptive gain wait in pending until those rows pass.
   * - R33
     - The pending list called signoff's "schematic" label a tool fault, while the label is right: the trim comparator,
       which every bench holds and which the specification places outside the drawn core, has no layout.
     - minor
     - The pending row says what is simulated from a schematic and why, and the README and the datasheet say the same.
     - Done. The row netlist_label lost "tool:" and names the comparator; the README's results section and the
       datasheet's results table say that the comparator is simulated from its schematic netlist beside the extracted
       core. The label clears when the comparator is drawn, which is beyond the specification.
   * - R34
     - The output stage saturates at 8.19 dBm at slow_cold on the extracted core, because the ballast carries the
       class-AB average current, so no bias loop can bring the 1 dB point to 6 dBm with margin. No bench printed Psat.
     - serious
     - Psat printed at every corner as a project stretch row of 8.7 dBm, and the lowest collector-emitter voltage at
       6 dBm out; the ballast's idle drop halved on twice the instances.
     - Figures built: the compress bench reads Psat from one trial 20 dB above its 1 dB point (the output rose
       0.07 dB over the last 3 dB of drive at slow_cold), and the drive bench reads the lowest collector-emitter voltage
       over all 16 output transistors at 6 dBm out. CI run of 4074c17, extracted core: Psat 9.22, 8.24, 7.72 and
       10.58 dBm at tt, slow_cold, slow_hot and fast_cold (stretch row psat missed at both slow corners; at slow_hot
       the output fell 0.31 dB over the last 3 dB of drive, so the figure lies under the peak), lowest Vce 0.395,
       0.313, 0.316 and 0.473 V against the budget of 0.35 V at slow_cold. Three candidates were run on the
       schematic (output compression notes, Output array candidates), and C1 was drawn as a records candidate
       (``make candidate_arrays``): 16 units of Nx = 1 a side with 100 ohm each (25 mV idle), the replica 32 such
       units and trim_ref 8.08 mA, with the interstage and output coils scaled by 0.8 for the extracted core. Single
       runs on its extracted core at slow_cold: lowest Vce 0.381 V (met), Psat 8.51 dBm (missed; the trial lies
       where the output already falls, and the approach window 3 dB below read 8.85 dBm). Not adopted yet: with it
       the model's OP1dB lies 1.44 dB under the transistors' at fast_cold (1.07 dB with the first drawing's wider
       bypass capacitors), and the DAC's range no longer covers the untrimmed spread (60-sample record of the
       candidate: codes 3 to 31).
   * - R35
     - At fast_cold the envelope bench refused its open-loop fit at -8 dBm in because of a 40 GHz tone that the
       integration makes, so bias_loop_gain printed nothing at the corner where the loop is strongest. No bench looked
       for a tone that only drive starts.
     - serious
     - Envelope fits integrated where they need it so that they are first order, and a tone figure at 6 dBm out.
     - With the top drive found at each corner (R36) the fits at fast_cold are first order with trapezoidal steps of
       1 ps (rms residual 0.5% to 1.0% open, 1.7% to 4.1% closed, against 5%), and bias_loop_gain prints there (0.33
       in the CI run of 4074c17). Gear at 1 ps was run at fast_cold and not adopted: it read the output 0.4 dB to 0.8 dB low and cost
       40% more cpu (adaptive bias notes). The drive bench reports the largest tone of rf_out that is not a harmonic,
       10 GHz to 170 GHz, from its own trials, as the project row drive_spur (at most -60 dBc): -83.3 dBc at slow_cold and
       -80.5 dBc at fast_cold, both at 40.75 GHz, and -92.8 dBc and -92.3 dBc at tt and slow_hot (CI run of 4074c17). Unit tests read known tones within 0.1 dB beside a carrier
       and its harmonics. Not yet run on the netlist with the line inductance, which no bench of the amplifier applies.
   * - R36
     - The envelope bench's drives were fixed at -20 to -8 dBm, so at slow_hot the steps moved vb_out by 1.2 mV and
       1.4 mV and its settling was never judged, and the slow corners never reached saturation.
     - serious
     - The top drive of each corner found in the same run, and the levels below it follow.
     - A closed-loop staircase after the trim finds the drive where the gain is 5 dB compressed, and four drives are
       spaced evenly from -20 dBm to it: -7.97 dBm at tt, -6.83 at slow_cold, -3.82 at slow_hot and -13.32 at fast_cold.
       The CI run of 4074c17 printed loop gain and settling at every corner: 0.228, 0.133, 0.076 and 0.332, and
       0.743 ns, 0.713 ns, 0.870 ns and 0.693 ns (settling missed, pending). Unit tests of the top's reading and of the plan.
   * - R37
     - On a system Python `.ci/run` stopped at `pip install` (externally managed environment) before any test.
     - serious
     - Python packages in a virtual environment under build/ that sees the system's own packages, on PATH for the
       benches.
     - `.ci/run` with an empty HOME and a PATH of /usr/local/sbin, /usr/local/bin, /usr/sbin, /usr/bin, /sbin and /bin
       alone, from a clean clone, made the environment and passed the whole CI run of 4074c17 (29 min 10 s, 212 CPU
       minutes).
   * - R38
     - The driver runs out of current near 6 dBm out once the loop lifts, and its current falls with temperature
       (about 7.3 mA at slow_cold).
     - serious
     - ib_driver from a temperature-flat reference, 8 mA to 10 mA at every corner, and the driver's load line set by
       the interstage ratio, with its own gain drop at 6 dBm out at most 0.3 dB.
     - The drive bench prints the driver's own gain drop at 6 dBm out: -0.29 dB (a rise) at tt, 0.07 dB at
       slow_cold, 0.37 dB at slow_hot and -0.79 dB at fast_cold on the first extracted core (CI run of 4074c17).
       In the records candidate ib_driver is 1.3 times the trimmed DAC current plus a delta-Vbe share (8.3 mA to
       9.5 mA at the four corners on the schematic) and the interstage steps down 3.5 to 1; with the candidate's
       output arrays on the extracted core the drop is 0.01, 0.04, 0.25 and -0.08 dB (single runs, output
       compression notes). Not adopted yet, with the arrays (R34).
   * - R39
     - The trim's sensitivity to area is 0.40, not 0.33, because the kit's area factor also scales re, so the worst of
       60 samples is 5.8% to 5.9% today and a halved ballast drop with today's counts would give about 7.4%.
     - serious
     - The error table rewritten with this sensitivity, and 32 instances in the output arrays and in the replica for
       the 25 mV drop.
     - The error table was recomputed with re = 28.5 ohm from the kit's model card: s = 0.397 today, 0.569 for 32
       units of Nx = 1 at 25 mV, worst of 60 5.80% and 5.84% (output compression notes). The records candidate's
       arrays and replica have 32 units each. Over 20 samples on its extracted core (before the coils were scaled)
       the trim ended within -2.5% to +2.6% at slow_cold and fast_cold, but the untrimmed spread widened to -22.3% to
       +27.3%, and one slow_cold sample ended at code 31 with trim_range high (pending dac_range).
   * - R40
     - The settling budget does not close: vb_out's 0.22 ns to 0.29 ns, stretched by the loop and the detector
       mirror's pole, exceeds 0.5 ns at the planned loop gain.
     - serious
     - Loop gain at most 0.45 nominal and 0.55 in every sample, vb_out at most 0.15 ns open-loop, the detector mirror's
       pole at most 30 ps, and the extra current in the power budget.
     - Open (main-figure issue). The vb_out_step records bench gives today's open-loop settling (R30).
   * - R41
     - PAE at slow_hot binds the supply: about 34.8 mW at 6 dBm out against the 37.6 mW that 10% allows, before the
       loop lifts.
     - serious
     - A budget of 33 mA of supply current at 6 dBm out at slow_hot, into which every change of current is entered.
     - The drive bench prints the supply current at 6 dBm out at every corner: 26.9, 26.5, 30.0 and 25.9 mA at
       tt, slow_cold, slow_hot and fast_cold on the first extracted core (CI run of 4074c17). With the new arrays,
       driver and coils of the records candidate, single runs gave 29.1 mA and a PAE of 11.3% at slow_hot.
   * - R42
     - A trim_start edge in a search's last two clocks starts another search after it.
     - minor
     - None in logic; trim notes state it; production raises trim_start once.
     - The logic testbench's second edge comes ten clocks in; not simulated here.
