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
     - Comparator input pair and its mirror are 240 um2 each. Trim bench in the last whole run on the schematic, 20 samples a process: trimmed current -3.7% to +4.2% (worst +4.2%, slow_cold). The recorded 60-sample run (doc/trim60.rst, cells before the detector change) gave -5.5% to +5.0%.
   * - R4
     - Codes 2 to 29 correct 79% to 139% of target, not 72% to 126%, so a slow die runs out of range.
     - serious
     - I_base is chosen from the measured untrimmed spread, and the trim bench prints every sample's code.
     - I_base is now 34 base units (code 0 near 371 uA with 36 units, less two units because the detector's idle current adds about 20 uA). Trim bench in the last whole run on the schematic: codes 11 to 19 at tt, 19 to 28 at slow_cold and 3 to 11 at fast_cold over 20 samples, no trim_range. The 60-sample record reached codes 2 and 29 on the cells before the detector change, so the range has no margin (listed in pending).
   * - R5
     - A diode-connected detector mirror with long channels needs 0.85 ns to 10 ns to settle.
     - serious
     - Mirror channels of 0.2 um or less with a 100 uA standing bleed in both modes.
     - Detector mirror channels are 0.15 um with the bleed kept in both modes. Envelope bench in the last whole run on the schematic: settling 0.75 ns at tt, 0.60 ns at slow_cold, 0.70 ns at slow_hot and 0.73 ns at fast_cold, the step down the slower. The cause is the output pair's base current in saturation and the reference node's RC, not the mirror (adaptive bias design notes, three trials). Listed in pending.
   * - R6
     - Removing the drive resets the detector whatever the loop gain, so a drive step cannot show T below one.
     - serious
     - Loop gain measured at constant drive by a current step into the reference node, and the compress sweep is run up and
       down.
     - Envelope bench in the last whole run on the schematic: loop gain at constant drive 0.27 at tt, 0.13 at slow_cold, 0.20 at slow_hot and 0.52 at fast_cold. Compress bench: the 1 dB points from below and from above differ by 0.15 dB at tt, 0.32 dB at slow_cold, 0.21 dB at slow_hot and 0.00 dB at fast_cold, so the 0.1 dB agreement of the plan is missed at three corners. No gain step or hysteresis larger than that was seen.
   * - R7
     - Common-mode oscillation leaves rf_out quiet through the balun's centre tap.
     - serious
     - Kicks in both modes, with tones watched on the collectors in both modes, vb_out and the centre taps.
     - Quiet bench in the last whole run on the schematic: rf_out below -259 dBm and the largest internal tone at most -119.7 dBV at every corner. The stability bench first showed common-mode K of -0.48 at 19 GHz, which the centre-tap damping fixed (stability design notes). The copy with a raised feed inductance has not been made.
   * - R8
     - Each stage loses about 2.9 dB from tt to slow_hot, so the planned gain falls below 12 dB.
     - serious
     - About 20 dB at tt on the schematic, and the ac bench runs at slow_hot.
     - ac bench in the last whole run on the schematic: 23.6 dB at tt, 21.4 dB at slow_cold, 17.1 dB at slow_hot, 28.3 dB at fast_cold. core_gain on the extracted drawn core: 23.9, 21.0, 16.5 and 30.6 dB.
   * - R9
     - A 5 mA driver compresses with the output pair.
     - serious
     - A 10 mA driver, and the compress bench prints the driver's own gain drop at the amplifier's OP1dB.
     - Compress bench in the last whole run on the schematic: the driver's own gain drop at the amplifier's 1 dB point is 1.21 dB at tt, 0.21 dB at slow_cold, 0.15 dB at slow_hot and 3.99 dB at fast_cold. slow_hot meets the plan's 0.3 dB. At tt and fast_cold the amplifier's 1 dB point lies at 7.7 dBm and 9.9 dBm, above the driver's own range.
   * - R10
     - A global 0.4 ps maximum step makes the system transient take hours.
     - serious
     - No global maximum step, so the RF window is resolved by the source.
     - System bench analysis time in the last whole run on the schematic: 56 s at tt, 56 s at slow_cold, 59 s at slow_hot, 62 s at fast_cold. Its gain at tt (23.06 dB) lies 0.5 dB below the ac bench (23.58 dB).
   * - R11
     - A constant-gm reference squares the rppd spread.
     - minor
     - A reference current that goes as 1/R.
     - The DAC reference sums a delta-Vbe over rppd term and a Vbe over rppd term, so it still follows 1/R and is nearly flat over temperature. Drift bench in the last whole run on the schematic: -0.98% to +0.42% from -20 C to 85 C at every corner, against -17% and +20% before.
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
     - Four degenerated detector instances a side and two reference instances. The envelope_samples bench runs 20 mismatch samples at fast_cold, the corner of highest nominal loop gain (0.52). In the last whole run 7 of the 20 samples stopped because vb_out was still moving at the end of the step-down window, so both project rows are unmeasured and listed in pending. The bench costs about 3.2 CPU minutes a sample, against the plan's 1.5.
   * - R14
     - Four leaves drawn apart leave their wiring without DRC, LVS or extraction.
     - serious
     - One drawn core cell with its own analog configuration, and the models configuration simulates it extracted.
     - pa60_core is drawn by one Magic script and signoff/pa60_core.toml passes: zero DRC errors, an LVS match, core_gain met at every corner, and the planted missing via in the output pair's emitter return fails LVS. signoff/pa60.toml still simulates the schematic leaves (listed in pending).
   * - R15
     - The trimmed-gain row cannot run in the core's own configuration, and a deck at 85 C trims at 85 C.
     - serious
     - Command benches trim at 27 C and 1.2 V, then measure at the corner, and core_gain uses the code nearest target.
     - Every RF bench is a command that trims at 27 C and 1.2 V and then measures at the corner, and prints the code. core_gain sweeps the code at 27 C and 1.2 V and takes the one nearest 8.0 mA: codes 13, 21, 21 and 6 at tt, slow_cold, slow_hot and fast_cold on the drawn core.
   * - R16
     - A schematic-only fault patch is not seen once benches simulate the extracted core.
     - serious
     - Circuit faults inside the core patch the schematic and the layout script, and redraw the core.
     - The neutralization fault is one patch to the output schematic and to the layout script's lines for the same connection. On the schematic configuration it is caught by mu_differential (fault check of the last whole run). Its catch on the extracted core waits for the amplifier's configuration to simulate the drawn core (pending).
   * - R17
     - A model bench that lists leaf cells cannot run once only the core is listed.
     - serious
     - The model bench lists the core and the comparator and characterizes stages through the core's ports.
     - Not built yet: the model bench is listed in pending.
   * - R18
     - A square-law detector needs T near 1 to double the current, and its T grows 41% in the cold.
     - serious
     - rppd degeneration makes the detector nearly linear, with T at most 0.55 at every corner.
     - rppd degeneration (650 ohm) on four detector instances a side, biased near conduction. Envelope bench in the CI run: T at most 0.52 (fast_cold), within 0.55. adaptive_gain on the schematic: 8.70 dB at tt in the CI run, and outside CI with the same cells (adaptive bench, one run at each corner) 2.68 dB at slow_cold, 1.93 dB at slow_hot and 10.73 dB at fast_cold. The slow corners stay under the plan's 3 dB, slow_hot under 2 dB, because the detector's strength does not follow the process (output compression notes).
   * - R19
     - Twenty full envelope samples and extraction push CI past 30 minutes.
     - serious
     - A short one-transient envelope_samples bench, while the full sweep stays at the nominal corners.
     - The envelope_samples bench is one transient a sample, but costs about 3.2 CPU minutes. The whole CI run took 27 min 38 s of wall time on 8 cores (207 CPU minutes), still on the schematic; the extracted core will add about 2.3 times to each transient.
   * - S1
     - Detector mismatch with two instances and nominal T = 0.7 gives T = 0.87 at +2 sigma and settling near
       0.8 ns, and no row samples it.
     - serious
     - As R13.
     - As R13: the loop gain is at most 0.52 nominally, the mismatch rows are unmeasured in 7 of 20 samples, and settling misses 0.5 ns nominally.
   * - S2
     - The core is never assembled, so its internal wiring gets no DRC, LVS or extraction, and op1db could pass
       without the extracted core.
     - serious
     - As R14.
     - As R14: the drawn core passes its own DRC, LVS and core_gain, and the amplifier's rows still run on the schematic.
