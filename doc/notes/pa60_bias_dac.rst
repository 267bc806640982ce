Bias DAC design notes
=====================

These findings come from the dac bench (code sweep with the adaptive bias, output pair and driver
reference as loads), the drift, startup and trim benches, all on the schematic.

Reference
---------

The reference sums two currents in the sink diode. A delta-Vbe cell (one npn against eight, 10 uA a
branch) gives a current proportional to absolute temperature, and MP3 copies 2 uA of it. A second
cell holds the Vbe of QC across R1 (96 kohm of rppd), and MPS copies that 7.5 uA. QC runs at the
delta-Vbe current, like QA, and MNF senses its collector, so MPG supplies exactly the current that
R1 and the base of QC need. The loop inverts twice and is closed by a 0.5 pF Miller capacitor across
QC. In a scratch deck of the DAC alone, a 0.3 uA step into its base node settles in about 20 ns
with no overshoot at ss and -20 C, tt and 27 C, and ff and 85 C. Both terms go as 1/R, so the untrimmed spread follows the rppd spread and is not
squared as in a constant-gm reference.

The share of the two terms was chosen from a scratch operating-point sweep of the output pair's
current at code 16 with the dac bench's loads, so the slope of the delta-Vbe term (+0.34 %/K) cancels that of the Vbe term (-0.14 %/K)
together with the small rise of the output pair's current against ib_output. ib_driver still comes
from the delta-Vbe cell alone.

Output pair current fell in the cold
------------------------------------

With the delta-Vbe reference alone, the output pair's current after a trim at 27 C drifted -16.8%
at -20 C and +20.4% at 85 C (drift bench, tt). At slow_cold code 16 gave 355 uA and 5.4 mA in the
output pair, which cost compression there. The Vbe/R term above was added. The drift bench, on the
schematic with 34 base units, then gives:

========== =========== ==========
process    -20 C, %    85 C, %
========== =========== ==========
tt         +0.09       -0.91
slow       +0.76       -1.44
fast       -0.35       -0.27
========== =========== ==========

The rows labelled slow and fast come from the drift bench at slow_hot and fast_cold, which measure
both temperatures on their own process at 1.2 V. The startup bench gives a delay of 0 us at tt,
slow_cold, slow_hot and fast_cold, with the output pair between 6.5 mA and 9.4 mA at the end.

Saturation of the Vbe cell
--------------------------

In the first sizing MNF was 4 um by 1 um, which held the collector of QC at 0.31 V at ff and -20 C
with its base at 0.78 V, so the base-collector junction of QC was forward biased by 0.47 V. MNF is
now 1 um by 2 um, which lifts that collector to between 0.49 V and 0.57 V at every process and
temperature, and the output current moved by only 0.05% (scratch sweep as above).

Headroom of the output mirror at slow_cold
------------------------------------------

The cold current is no longer low, so the output mirror has less headroom at slow_cold. At code 16
the dac bench gives 440 uA with 0.23 V across the output device, and 0.16 V when the detector current
doubles it. The doubled current then falls short by 3.8%, against 1.9% at tt. A trimmed slow part
runs at a higher code, so its shortfall is larger still.

Step at the most significant bit
--------------------------------

At tt the step from code 15 to code 16 is 7.7 uA against a mean step of 9.5 uA, a systematic DNL of
-0.2 LSB. The output mirror's ratio falls as the diode current grows, because the diode's source-gate
voltage rises while the output device sits at about 0.33 V. The mean step is therefore 9.5 uA rather
than 10 uA, and code 0 gives 371 uA rather than 360 uA. Longer output-mirror channels would flatten
the ratio but cost headroom at slow_cold.

Trim range was not centred
--------------------------

With 34 base units, one slow_cold sample of 20 ended at code 31 with trim_range set and one at code
30, while fast_cold used codes 4 to 11. After the Vbe/R term was added the trim bench over 20 samples
gave codes 12 to 20 at tt, 21 to 29 at slow_cold (four samples at 29) and 5 to 12 at fast_cold:

========== ================= ==========
process    untrimmed, %      codes
========== ================= ==========
tt         -6.6 to +8.1      12 to 20
slow_cold  -19.0 to -6.0     21 to 29
fast_cold  +7.6 to +24.2     5 to 12
========== ================= ==========

Each base unit moves every code down by one, so two units were added (36 units, 360 uA nominal).
The trim bench over 60 samples of each process then gives codes 10 to 20 at tt, 18 to 29 at
slow_cold and 2 to 11 at fast_cold, with no trim_range. Both ends of the range are reached, so the
process and mismatch spread (-18% to +29%) now uses all of codes 2 to 29. A wider range needs a
larger step, since half a step bounds the quantization error. Code 16, the code after reset, gives
+2.3% at tt instead of -1.5%.

Start-up sensed the npn diode
-----------------------------

The start-up transistor's kick was switched off by an NMOS whose gate sat on the delta-Vbe cell's
npn diode. An npn diode reaches 0.5 V at nanoamperes, so at fast_cold that NMOS held the kick off
while the reference idled in its zero-current state. The output pair carried 0.34 mA until 10.5 us
and the start-up delay was 0.62 us. The NMOS gate now sits on the sink diode, which stays below
threshold until the sinks carry current. The delay is then zero at tt, slow_cold, slow_hot and
fast_cold.

The same fault showed in the system bench, whose supply ramps in 100 ns. At slow_cold the reference
stayed in its zero-current state through the whole run, the output pair carried 17 uA, the search
ran to code 31 and the gain read -49 dB. With the start-up sensing the sink diode the same run
trims to code 31 with trim_range set (the cold current was low, as above) and measures 19.4 dB.

The Vbe cell has no start-up of its own. Its collector current comes from the delta-Vbe cell, so it
is off while that cell is off, and the kick still sees the sink diode low. Once the delta-Vbe cell
runs, the collector of QC rises and MNF turns MPG on.

Detector idle current moves the codes
-------------------------------------

Biasing the adaptive detector near conduction added about 20 uA of idle current to the reference,
which moved every trim code down by two. With 36 base units the trim bench over 20 samples then
ended at codes 2 to 7 at fast_cold and 19 to 25 at slow_cold, so two base units were removed again
(34 units). The 60-sample record on those cells (``make trim60``) reaches code 1 at fast_cold and
code 30 at slow_cold, one sample each, so the range no longer covers the whole spread.
