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

Early compression of the class-AB pair
--------------------------------------

The compress bench at tt put the 1 dB point near 0 dBm output when each level was held for
0.45 ns, against the specification's 6 dBm. A staircase with the loop opened gave about -1.8 dBm.
The 100 ohm ballast holds 2 Vt at quiescent and is bypassed only at RF, so for the envelope the pair
is current-biased: its fundamental can grow to only about 0.9 of the quiescent current a side
before the gain falls by 1 dB, which at 8 mA and a 90 ohm load is near -2 dBm. The gain stays
flat only if the bias current follows the swing. At 114 mV of base swing a side that needs about
2.5 times the quiescent current, and the adaptive loop delivered 1.7 times.

The load cannot trade for it. Raising the collector load helps only while the pair is limited
by current, and the lumped balun with k = 0.75 gave no more than about 115 ohm at 60 GHz for any
secondary from 90 pH to 170 pH. The fix lies in the bias. A stronger detector current, or a smaller
ballast with the reference npn and the replica scaled to match, lets the current follow the swing.
The change is shared with the adaptive bias and the trim comparator.

Slow bias settling seen at the output
-------------------------------------

A level held for 1.6 ns after a step to -19.35 dBm input showed the gain still moving at 1.6 ns.
Reached from 3 dB below, the gain went from 21.88 dB at 0.25 ns to 22.36 dB at 1.6 ns. Reached
from 3 dB above, it went from 23.07 dB to 22.51 dB. vb_out moved by 9 mV over the same time, so the
bias loop settles with a time constant near 0.6 ns rather than the planned 0.25 ns. The compress
and drive benches now hold each trial level for 1 ns, and the 1 dB points from below and from
above still differ by the remaining settling error.
