Output pair design notes
========================

These failures were met while the output pair was first simulated on the schematic at tt, inside
the top level with its coils, the driver and the bias cells.

Output balun tuned above the band
---------------------------------

With the placeholder coils (90 pH primary) the output pair's voltage gain peaked near 70 GHz. A
differential test current at the balun primary, with the pair in place, showed the collector load
inductive at 60 GHz. The primary was raised to 145 pH and the secondary set to 170 pH, which puts
the collector load at 96 + 25j ohm differential at 60 GHz, with its resistive peak of about 108 ohm
at 62 GHz.

The 4.5 um neutralization capacitors (31 fF) match the arrays' base-collector capacitance of
about 31 fF a side (16 instances of 1.9 fF at quiescent), and were kept.
