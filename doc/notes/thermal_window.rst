Self-heating in the short RF windows
====================================

The npn13G2 model heats its junction with a thermal time constant of about 5 ns, while the RF benches
judge each drive level 1 ns into its hold. A part in use sits at its final temperature, so the short
windows read the amplifier slightly cold.

The error was bounded once with ``make thermal_window``, which runs the bench ``thermal`` of the
records configuration at tt on the extracted core (``signoff sim records/pa60_records.toml thermal
--corner tt``). It trims the part, finds the drive for 6 dBm out from one short trial, holds that drive
for 30 ns in one transient at 1 ps steps, and reads output power, gain, phase and supply current over
12 periods at the end of each mark.

=========== ============ ========= ============ ===========
into hold   output, dBm  gain, dB  phase, deg   supply, mA
=========== ============ ========= ============ ===========
1 ns        5.669        18.972    -128.80      26.70
2 ns        5.695        18.998    -128.91      26.78
5 ns        5.736        19.039    -129.10      26.90
10 ns       5.762        19.065    -129.23      26.99
20 ns       5.773        19.076    -129.29      27.03
30 ns       5.774        19.077    -129.30      27.04
=========== ============ ========= ============ ===========

The 1 ns window reads the gain 0.105 dB low, the phase 0.50 degrees high and the supply current 1.25%
low against the settled part, at 6 dBm out (run of commit 345f5af with the bench added, 195 s of
simulation CPU). The records row holds the gain error within 0.3 dB. The error is small against the
1 dB criteria of the compression rows, and it has the sign of a part that still warms up: the gain
rises as the output pair heats. The benches' figures at 6 dBm out and OP1dB are therefore slightly
pessimistic, by about 0.1 dB of gain and 0.5 degrees of AM-PM.
