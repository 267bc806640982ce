Bias DAC design notes
=====================

These findings come from the dac bench (code sweep with the adaptive bias, output pair and driver
reference as loads) on the schematic.

Step at the most significant bit
--------------------------------

At tt the step from code 15 to code 16 is 7.7 uA against a mean step of 9.5 uA, a systematic DNL of
-0.2 LSB. The output mirror's ratio falls as the diode current grows, because the diode's source-gate
voltage rises while the output device sits at about 0.33 V. The mean step is therefore 9.5 uA rather
than 10 uA, and code 0 gives 351 uA rather than 340 uA. Codes 2 to 29 still correct a current at the
mid code between 80% and 135% of target. Longer output-mirror channels would flatten the ratio but
cost headroom at slow_cold, where the output device has 0.25 V at code 16 and 0.17 V when the
reference current is doubled.

Reference current follows temperature
-------------------------------------

The delta-Vbe reference is proportional to absolute temperature over R. At slow_cold (-20 C, wcs
resistors) code 16 gives 355 uA and 5.4 mA in the output pair, against 503 uA and 8.0 mA at tt. The
trim at 27 C removes the process part, and the remaining 16% fall from 27 C to -20 C shows in the
drift bench. A Vbe/R term added to the reference would flatten it.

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
trims to code 31 with trim_range set (the cold current is low, as above) and measures 19.4 dB.
