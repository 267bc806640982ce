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
     - Trim bench in the CI run, 20 samples on each of tt, slow_cold and fast_cold, schematic: output current with trim_en high against low within -0.18% to +0.13%, replica Vce 1.132 V to 1.152 V.
   * - R3
     - A 40 um2 comparator pair has 0.9% to 1.7% offset against the 0.4% budget.
     - serious
     - Comparator and reference mirror devices of 240 um2 or more.
     - Comparator input pair and its mirror are 240 um2 each. Trim bench in the CI run, schematic: -1.8% to +2.8% after trim at tt, -0.7% to +4.0% at slow_cold, -3.5% to +2.6% at fast_cold. The 60-sample run is listed in pending.
   * - R4
     - Codes 2 to 29 correct 79% to 139% of target, not 72% to 126%, so a slow die runs out of range.
     - serious
     - I_base is chosen from the measured untrimmed spread, and the trim bench prints every sample's code.
     - Trim bench in the CI run, schematic: codes 11 to 20 at tt, 20 to 31 at slow_cold, 4 to 11 at fast_cold, with untrimmed errors from -21% to +30%. One slow_cold sample ends at code 31 with trim_range set, so I_base has not yet been centred. This is listed in pending.
   * - R5
     - A diode-connected detector mirror with long channels needs 0.85 ns to 10 ns to settle.
     - serious
     - Mirror channels of 0.2 um or less with a 100 uA standing bleed in both modes.
     - Detector mirror channels are 0.15 um with the bleed kept in both modes. Envelope bench in the CI run, schematic: the step up settles in 0.10 ns at tt and 0.15 ns at fast_cold, but the step down takes 0.80 ns at tt and 0.84 ns at fast_cold, and both steps take 0.68 ns to 0.88 ns at the slow corners. The row is missed and listed in pending.
   * - R6
     - Removing the drive resets the detector whatever the loop gain, so a drive step cannot show T below one.
     - serious
     - Loop gain measured at constant drive by a current step into the reference node, and the compress sweep is run up and
       down.
     - Envelope bench in the CI run, schematic: loop gain at constant drive 0.064 at tt, 0.067 at slow_cold, 0.117 at slow_hot and 0.261 at fast_cold. Compress bench: the 1 dB points reached from below and from above agree within 0.02 dB at every corner.
   * - R7
     - Common-mode oscillation leaves rf_out quiet through the balun's centre tap.
     - serious
     - Kicks in both modes, with tones watched on the collectors in both modes, vb_out and the centre taps.
     - Quiet bench in the CI run, schematic: rf_out below -259 dBm and the largest internal tone at most -120 dBV at every corner. The stability bench first showed common-mode K of -0.48 at 19 GHz, which the centre-tap damping fixed (stability design notes). The copy with a raised feed inductance has not been made.
   * - R8
     - Each stage loses about 2.9 dB from tt to slow_hot, so the planned gain falls below 12 dB.
     - serious
     - About 20 dB at tt on the schematic, and the ac bench runs at slow_hot.
     - ac bench in the CI run, schematic: 23.9 dB at tt, 20.9 dB at slow_cold, 18.5 dB at slow_hot, 27.6 dB at fast_cold.
   * - R9
     - A 5 mA driver compresses with the output pair.
     - serious
     - A 10 mA driver, and the compress bench prints the driver's own gain drop at the amplifier's OP1dB.
     - Compress bench in the CI run, schematic: the driver gain moves by -0.04 dB at tt, +0.06 dB at slow_cold and slow_hot and -0.07 dB at fast_cold at the amplifier's 1 dB point, which itself misses its limit (listed in pending).
   * - R10
     - A global 0.4 ps maximum step makes the system transient take hours.
     - serious
     - No global maximum step, so the RF window is resolved by the source.
     - System bench analysis time in the CI run, schematic: 47 s at tt, 46 s at slow_cold, 54 s at slow_hot, 50 s at fast_cold. Its gain (22.0 dB at tt) lies 1.9 dB below the ac bench. The compress bench's sweep at tt reads 23.7 dB at -40 dBm and between 22.9 dB and 21.3 dB at -24 dBm and -18 dBm, so most of the difference is compression at the system bench's -20 dBm drive. The rest has not been separated.
   * - R11
     - A constant-gm reference squares the rppd spread.
     - minor
     - A reference current that goes as 1/R.
     - The DAC reference is a delta-Vbe over rppd cell, so it follows 1/R. Its PTAT slope gives a drift of -17% at -20 C and +20% at 85 C after trim at 27 C (drift bench at tt, schematic), which the plan did not budget.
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
     - Partly built: four degenerated detector instances a side and two reference instances. Nominal T is at most 0.26, so even a +3 sigma die stays far below 0.8. The envelope_samples bench and its rows are listed in pending.
   * - R14
     - Four leaves drawn apart leave their wiring without DRC, LVS or extraction.
     - serious
     - One drawn core cell with its own analog configuration, and the models configuration simulates it extracted.
     - Not built yet: the drawn core and its configuration are listed in pending.
   * - R15
     - The trimmed-gain row cannot run in the core's own configuration, and a deck at 85 C trims at 85 C.
     - serious
     - Command benches trim at 27 C and 1.2 V, then measure at the corner, and core_gain uses the code nearest target.
     - Every RF bench is a command that trims at 27 C and 1.2 V and then measures at the corner. The core_gain row waits for the drawn core.
   * - R16
     - A schematic-only fault patch is not seen once benches simulate the extracted core.
     - serious
     - Circuit faults inside the core patch the schematic and the layout script, and redraw the core.
     - Not built yet: the circuit faults are listed in pending.
   * - R17
     - A model bench that lists leaf cells cannot run once only the core is listed.
     - serious
     - The model bench lists the core and the comparator and characterizes stages through the core's ports.
     - Not built yet: the model bench is listed in pending.
   * - R18
     - A square-law detector needs T near 1 to double the current, and its T grows 41% in the cold.
     - serious
     - rppd degeneration makes the detector nearly linear, with T at most 0.55 at every corner.
     - rppd degeneration on four detector instances a side. Envelope bench in the CI run, schematic: T at most 0.26 at every corner (fast_cold), far below 0.55, but so weak that the adaptive gain is 0.21 dB at tt (listed in pending).
   * - R19
     - Twenty full envelope samples and extraction push CI past 30 minutes.
     - serious
     - A short one-transient envelope_samples bench, while the full sweep stays at the nominal corners.
     - Not built yet: the envelope_samples bench is listed in pending. CI wall time is recorded in the README.
   * - S1
     - Detector mismatch with two instances and nominal T = 0.7 gives T = 0.87 at +2 sigma and settling near
       0.8 ns, and no row samples it.
     - serious
     - As R13.
     - Still open and listed: nominal T is at most 0.26 on the schematic, so the loop-gain part of the case does not arise in this design, but settling already misses 0.5 ns nominally. The envelope_samples bench with 20 mismatch samples is listed in pending with its rule.
   * - S2
     - The core is never assembled, so its internal wiring gets no DRC, LVS or extraction, and op1db could pass
       without the extracted core.
     - serious
     - As R14.
     - Not built yet: the drawn core, its analog configuration and the extracted netlist in every bench are listed in pending.
