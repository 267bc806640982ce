Crossings
=========

The specification's corners keep the process, the passives and the transistors together, and tie
the slow process to 1.14 V and the fast one to 1.26 V and -20 C. Three crossings outside those
corners are run once, outside CI, on each block's shortest bench. Every figure below is from the
schematic netlists with estimated wire loads, one nominal run (no mismatch) at each crossing, on the
cells before the detector was biased near conduction and before the DAC's Vbe/R term. The stability
bench alone was run again at the three crossings on the cells of the CI run (see the end of this
page).

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - rppd
     - cap_cmim
     - npn13G2
     - Supply
     - Temperature
   * - fast_hot
     - ff
     - bcs
     - bcs
     - bcs
     - 1.14 V
     - 85 C
   * - slow_hbt_fast_passives
     - ss
     - bcs
     - bcs
     - wcs
     - 1.2 V
     - 27 C
   * - fast_hbt_slow_passives
     - ff
     - wcs
     - wcs
     - bcs
     - 1.2 V
     - 27 C

Slow and cold is not repeated here, because it is the slow_cold corner. The passives are crossed
against the transistors at 27 C and 1.2 V, where the trim is made.

Runs
----

The crossings are corners of their own configuration, ``crossings/pa60_crossings.toml``, which
repeats the benches of the sign-off configuration and holds no rows, so CI never runs it. Each row
below was judged by hand against the specification's limit. ``make crossings`` runs every bench
at the three crossings, two simulations at a time, and leaves the logs in ``build/crossings``. The
quiet bench is in the configuration but not in the make target, and was run at
fast_hbt_slow_passives only. One
bench at one crossing is run as, for example::

   signoff sim crossings/pa60_crossings.toml stability --corner fast_hbt_slow_passives

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - What it shows
   * - RF stages
     - stability, ac
     - K and mu in both modes at codes 0 and 31; gain at 60 GHz after trim at 27 C and 1.2 V
   * - adaptive bias
     - envelope_samples
     - loop gain at -18, -15 and -12 dBm of drive, settling after a step from -20 to -8 dBm and back
   * - bias DAC, reference
     - dac, startup
     - LSB, DNL and code 16 current; quiescent current after a 10 us supply ramp
   * - trim comparator and logic
     - trim
     - search at 27 C and 1.2 V, then the output pair's current at the crossing's supply and temperature
   * - whole circuit
     - system
     - power-up, search in the logic at the crossing, then gain at 60 GHz

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - fast_hot
     - slow_hbt_fast_passives
     - fast_hbt_slow_passives
   * - K, differential (stability)
     - > 1
     - 3.36
     - 6.67
     - **-3.80** (missed)
   * - mu, differential (stability)
     - > 1
     - 1.063
     - 1.070
     - **0.429** (missed)
   * - K, common mode (stability)
     - > 1
     - 3.34
     - 5.71
     - 7.69
   * - mu, common mode (stability)
     - > 1
     - 1.136
     - 1.136
     - 1.136
   * - small-signal gain at 60 GHz, dB (ac)
     - ≥ 12
     - 25.9
     - 18.8
     - 23.6
   * - peak gain, dB at GHz (ac)
     - reported
     - 26.3 at 62.8
     - 19.7 at 54.8
     - 33.8 at 69.5
   * - trim code (ac, trim)
     - 2 to 29 by design
     - 9
     - 16
     - 18
   * - largest loop gain (envelope_samples)
     - 0 to 0.8
     - 0.103
     - 0.028
     - 0.137
   * - settling up, ns (envelope_samples)
     - ≤ 0.5
     - not measurable
     - **0.71** (missed)
     - **0.70** (missed)
   * - settling down, ns (envelope_samples)
     - ≤ 0.5
     - not measurable
     - **0.64** (missed)
     - **0.90** (missed)
   * - DAC LSB, µA (dac)
     - reported
     - 12.64
     - 10.05
     - 9.13
   * - DAC worst DNL, LSB (dac)
     - reported
     - -0.19
     - -0.21
     - -0.18
   * - output with no input, dBm (quiet)
     - ≤ -40
     - not run
     - not run
     - -259
   * - largest internal tone, dBV (quiet)
     - ≤ -60
     - not run
     - not run
     - -122
   * - start-up delay, µs (startup)
     - ≤ 1
     - 0
     - 0
     - 0
   * - output pair current against target, % (trim)
     - ±6 at 27 C and 1.2 V
     - +16.2 at 85 C and 1.14 V
     - -1.10
     - +1.49
   * - quiescent power, mW (trim)
     - reported
     - 27.5 at 85 C and 1.14 V
     - 23.0
     - 22.5
   * - gain after power-up and trim, dB (system)
     - ≥ 12
     - 23.0 (code 2)
     - 18.1 (code 16)
     - 22.1 (code 18)

At fast_hot the trim bench searches at 27 C and 1.2 V and then measures at 85 C and 1.14 V, so
its +16.2% is the drift of a trimmed part, close to the +20.8% that the drift bench gives at 85 C on
the fast process. The system bench trims itself at the crossing and ends on code 2, the lowest
code that the DAC range is meant to use.

Findings
--------

**Differential stability at fast_hbt_slow_passives.** Both differential rows are missed at both
codes: K is -2.03 at code 0 and -3.80 at code 31, mu is 0.671 and 0.429, with the least mu at 67 to
68 GHz. The small-signal gain peaks at 33.8 dB at 69.5 GHz with a 3 dB band of only 6 GHz, so the
amplifier is close to oscillating there. Two further stability runs on the fast process with the
passives split show the cause (corners fast_hbt_slow_cap and fast_hbt_slow_res of the same
configuration). With only cap_cmim at wcs, K is -3.87 and mu 0.441; with only rppd at wcs, K is
2.20 and mu 1.049. The neutralization capacitors are cap_cmim and grow with the
capacitor corner, while the collector-base capacitance that they cancel shrinks on fast
transistors, so the output pair is over-neutralized. Common mode is not affected, because the
crossed capacitors add to the collector-base capacitance there. With its real baluns and loads the circuit
did not oscillate in the quiet bench at this crossing: the output was -259 dBm and the largest
internal tone -122 dBV, against the specification's -40 dBm and -60 dBV. The margin that K and mu
guard is gone all the same, so a change of load or of the interstage can start an oscillation
near 68 GHz.

**Settling.** The adaptive bias settles in 0.64 ns to 0.90 ns at the passives crossings, against
the specification's 0.5 ns, as it misses at the four corners.

**Settling not measurable at fast_hot.** On the step from -20 to -8 dBm the loop holds vb_out within
2.3 mV, with a 7 mV dip during the step. The 10% band is then 0.23 mV, below the residual ripple of
the period-averaged node, and the envelope_samples bench stops with "the node had not settled". The
loop gain figures of that run are in the table.

**Weak drive at slow_hbt_fast_passives.** The loop gain is below 0.03 at every drive. The gain
peak moves down to 54.8 GHz, and at -12 dBm of drive the output is only 2.6 dBm, so the detector
sees little swing.

Run time
--------

``make crossings`` took 6 min 50 s of wall time and 10 min 43 s of CPU time. The longest single
runs were envelope_samples (83 s and 120 s of CPU for trim and transient at the passives crossings)
and the system bench (47 s to 66 s of analysis time).

Stability on the current cells
------------------------------

The stability bench was run again at the three crossings on the cells of the CI run of this landing
(``signoff sim crossings/pa60_crossings.toml stability``, schematic). The least figures over both
codes were:

==========================  ==========  ===========  ==========  ===========
crossing                    K, diff.    mu, diff.    K, common   mu, common
==========================  ==========  ===========  ==========  ===========
fast_hot                    4.33        1.070        4.01        1.136
slow_hbt_fast_passives      7.15        1.070        6.29        1.136
fast_hbt_slow_passives      -2.79       0.477        8.55        1.136
==========================  ==========  ===========  ==========  ===========

The differential mode at fast_hbt_slow_passives is still potentially unstable, so the
over-neutralization stands and is listed in pending.

Output neutralization cut to 4.1 um
-----------------------------------

The output pair's neutralization capacitors were then cut from 4.5 um to 4.1 um a side (stability
design notes, section on the neutralization window). The stability testbench at the three
crossings on the changed cells gave the following differential and common-mode minima. Every
crossing now meets the specification's K and mu limits.

.. table:: Stability at the crossings, output neutralization 4.1 um, schematic

   ======================== ========== =========== ========== ===========
   crossing                 K diff.    mu diff.    K common   mu common
   ======================== ========== =========== ========== ===========
   fast_hot                 5.11       1.070       3.99       1.136
   slow_hbt_fast_passives   3.16       1.070       6.24       1.136
   fast_hbt_slow_passives   3.50       1.058       8.48       1.136
   ======================== ========== =========== ========== ===========

The command was ``signoff sim crossings/pa60_crossings.toml stability --corner
fast_hot,slow_hbt_fast_passives,fast_hbt_slow_passives``. The other benches were not run again
at the crossings.

The crossings configuration now lists the drawn core with its layout, as the sign-off
configuration does, so a new ``make crossings`` simulates the extracted core. Every figure on this
page was made on the schematic. The dac bench has also changed since the table above: it now
drives the DAC through the drawn core and reads the output pair's current against code, so its
LSB is given in the output pair's current (146.5 uA at tt on the extracted core) rather than the
DAC's.
