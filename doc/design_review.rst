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
     - Logic testbench in Icarus, all 32 targets with the comparator latency modelled: 0 failures in 141 checks. The planted fault that decides two clocks after the code change fails it.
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
     - Detector mirror channels are 0.15 um with the bleed kept in both modes. Envelope bench in the CI run at 48d2374 (extracted core): settling 0.72 ns at slow_cold and 0.42 ns at fast_cold, not measurable at tt and slow_hot, where the loop barely moves vb_out. On the schematic the capacitance on ib_output and vb_out (1.03 pF, a third of it the DAC's output mirror) and the output pair's base current set the time constant; the best change tried (no interstage centre-tap decoupling, RF 4.2 ohm) reached 0.51 ns at tt on the schematic and is not yet in the cells (adaptive bias design notes). Listed in pending.
   * - R6
     - Removing the drive resets the detector whatever the loop gain, so a drive step cannot show T below one.
     - serious
     - Loop gain measured at constant drive by a current step into the reference node, and the compress sweep is run up and
       down.
     - Envelope bench in the CI run at 48d2374 (extracted core): loop gain 0.02 at slow_cold and 0.11 at fast_cold, no figure at tt and slow_hot (the run stops on the unmeasurable settling). Compress bench: the 1 dB points from below and above differ by 0.00 dB at tt, 0.03 dB at slow_cold, 0.01 dB at slow_hot and 0.09 dB at fast_cold, within the 0.1 dB of the plan, because the extracted loop is weak.
   * - R7
     - Common-mode oscillation leaves rf_out quiet through the balun's centre tap.
     - serious
     - Kicks in both modes, with tones watched on the collectors in both modes, vb_out and the centre taps.
     - Quiet bench in the CI run at 48d2374 (extracted core): rf_out at most -243 dBm and the largest internal tone at most -118 dBV at every corner. The copy with a raised feed inductance has not been made.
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
     - System bench analysis time in the CI run at 48d2374 (extracted core): 104 s at tt, 105 s at slow_cold, 150 s at slow_hot, 135 s at fast_cold, within the plan's 2 minutes of CPU only at tt and slow_cold. Its gain at tt (20.75 dB) lies 1.0 dB below the ac bench (21.77 dB).
   * - R11
     - A constant-gm reference squares the rppd spread.
     - minor
     - A reference current that goes as 1/R.
     - The DAC reference sums a delta-Vbe over rppd term and a Vbe over rppd term. Drift bench in the CI run at 48d2374 (extracted core): -0.92% to +0.48% from -20 C to 85 C at every corner.
   * - R12
     - A 1.5 ns RF window sees about a quarter of the 1.4 K self-heating rise.
     - minor
     - A 30 ns drive run bounds the error once.
     - Not built yet: the 30 ns drive run is listed in pending.
   * - R13
     - Detector and reference mismatch take a +2 sigma die's loop gain to 0.87 and its settling to 0.8 ns, unseen
       by rows without samples.
     - serious
     - Four detector instances a side, two reference instances with scaled ballast, nominal T at most 0.55,
       mismatch rows on the envelope bench.
     - Four degenerated detector instances a side and two reference instances. The envelope_samples bench was reworked so that every sample gives a figure: drives of -26, -24 and -22 dBm around the nominal peak of the loop gain at fast_cold, steps from -36 dBm up to -20 dBm and down to -24 dBm. On the schematic all 20 samples at fast_cold measured: loop gain 0.28 to 0.45 (met), settling 0.49 to 0.75 ns (19 samples above 0.5 ns). In the CI run at 48d2374 (extracted core): all 20 samples measured, loop gain 0.16 to 0.21 (met) and settling 0.69 to 0.72 ns (every sample missed). Outside CI the adaptive bench on the samples of lowest and highest loop gain (17 and 8) gave 1.27 dB and 1.22 dB at fast_cold (adaptive bias notes). Listed in pending where missed.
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
     - The neutralization fault is one patch to the output schematic and to the layout script's lines for the same connection, and its build (make -B netlists layout) redraws the core. In the CI run at 48d2374 it was caught on the extracted core by mu_differential (0.005 to 0.18 at the four corners), and the logic fault by logic_failures (67).
   * - R17
     - A model bench that lists leaf cells cannot run once only the core is listed.
     - serious
     - The model bench lists the core and the comparator and characterizes stages through the core's ports.
     - Not built yet: the model bench is listed in pending.
   * - R18
     - A square-law detector needs T near 1 to double the current, and its T grows 41% in the cold.
     - serious
     - rppd degeneration makes the detector nearly linear, with T at most 0.55 at every corner.
     - rppd degeneration (650 ohm) on four detector instances a side, biased near conduction. On the schematic T was at most 0.52 and adaptive_gain 8.70 dB at tt. On the extracted core (CI run at 48d2374) adaptive_gain is 0.55 dB at tt, missed, because the detector's base nets carry 28 fF of routing against the 24 fF coupling capacitors (output compression notes, seven attempts). Listed in pending.
   * - R19
     - Twenty full envelope samples and extraction push CI past 30 minutes.
     - serious
     - A short one-transient envelope_samples bench, while the full sweep stays at the nominal corners.
     - The envelope_samples bench is one transient a sample, about 2.7 CPU minutes on the schematic and 5.5 on the extracted core (one sample took 24), against the plan's 1.5. Every transient costs 1.7 to 3.1 times as much on the extracted core (README, run time). The CI run at 48d2374 took 69 min 23 s of wall time on 8 cores (480 CPU minutes), above the 60-minute ceiling; envelope_samples alone took about 140 CPU minutes. A cheaper loop-gain method for the samples is still needed.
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
