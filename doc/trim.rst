Bias trim
=========

The output pair's quiescent current is trimmed at test by a successive-approximation search of the
DAC code. A replica of the output pair on vb_out is compared with a current that the tester forces,
and the logic ``pa60_trim`` keeps each code bit for which the replica current stays at or below it.

Replica comparator
------------------

The replica is 16 npn13G2 instances of Nx = 1, each with a 200 ohm rppd ballast, so it has half the
emitter area of the output arrays and draws about 4 mA at target. Its collectors are the trim_ref
pin. A 100 ohm rppd from vcc to the pin carries the difference between the forced current and the
replica current, so the pin sits at vcc when the two are equal and moves by about 8 mV for each
code step. The replica collector is therefore within a few millivolts of the output collectors at
the decision, and its Vce matches theirs.

A common-gate PMOS pair (240 um2 each) compares the pin with a node that a matched 100 ohm resistor
drops by the pair's own bias current, so the bias current drawn from the pin cancels. A cascoded
NMOS mirror (240 um2 each), a second gain stage and two inverters drive trim_high, which is high
when the replica current exceeds the forced current.

trim_en powers the replica (through a PMOS switch in the replica base line) and the comparator.
With trim_en low both draw no current, trim_high is held low, and a base-current sampler sinks from
vb_out a copy of the replica's base current, so the load on vb_out is the same in both modes. The
sampler is one replica instance whose base is held at vb_out by a small amplifier while a PMOS
supplies its base current, and a 16 to 1 mirror copies that current.

DAC range
---------

The DAC current into the reference npn is I_base + code x I_LSB, with I_base 34 units of 10 uA and
I_LSB one unit. At tt with 36 base units the dac bench gave 371 uA at code 0, 524 uA at code 16
and 666 uA at code 31, a mean step of 9.5 uA, and the two units removed since take about 20 uA off
every code. The reference sums a delta-Vbe/R and a Vbe/R term, so a part trimmed at 27 C keeps its
output pair current within -0.98% to +0.42% from -20 C to 85 C (drift bench in the CI run, every
corner, schematic).

I_base is set from the untrimmed spread so that every sample ends within codes 2 to 29. The
detector's idle current (about 20 uA) adds to the DAC current in the reference, so I_base is 34
units. The trim bench over 60 mismatch samples of each process (``make trim60``, schematic, at 27 C
and 1.2 V, recorded in the 60-sample trim record) gives:

========== ================= ========== ==============
process    untrimmed, %      codes      trimmed, %
========== ================= ========== ==============
tt         -6.4 to +10.9     8 to 20    -4.4 to +3.0
slow_cold  -19.3 to -3.7     17 to 30   -2.9 to +4.2
fast_cold  +8.2 to +27.5     1 to 12    -5.9 to +1.4
========== ================= ========== ==============

No search ended with trim_range set, but one slow_cold sample ended at code 30 and one fast_cold
sample at code 1, so the spread of -19% to +28% is wider than codes 2 to 29 cover. A wider range
needs a larger step, since half a step bounds the quantization error.

Tester procedure
----------------

The production trim procedure, with the value of trim_ref and the fuse steps, is in the datasheet
(section Production trim).

Logic
-----

============== ========= ================================================================
port           direction description
============== ========= ================================================================
clk            input     tester clock (10 MHz in the benches), also needed in mission mode
rst_n          input     asynchronous reset, active low
trim_start     input     a synchronized rising edge starts a search
trim_high      input     comparator result, through a two-flop synchronizer
fuse_valid     input     the fuses hold a code, through a two-flop synchronizer
fuse_code[4:0] input     fused DAC code, read while fuse_valid is high and no search runs
code[4:0]      output    DAC code
trim_en        output    high during the search
trim_done      output    high from the end of a search until the next start or reset
trim_range     output    the search ended at code 0 or 31
============== ========= ================================================================

Each bit takes four clocks: the trial code is applied, two clocks let the DAC, the bias node and
the comparator settle, and the decision is taken on the value that the synchronizer captured two
clocks after the code change.

The comparator must therefore settle within 200 ns of a code change. The extracted core took up
to 178 ns (trial of code 8 after code 16 at fast_cold). The testbench gives every trial a latency
from 130 ns to 190 ns out of a fixed-seed sequence, 190 ns on that trial, and holds trim_high
unknown until it has passed.

States and code source
~~~~~~~~~~~~~~~~~~~~~~

The logic is either idle or searching, and the code pins are a register that is loaded as follows:

============================== ================================================================
state                          code[4:0]
============================== ================================================================
reset (rst_n low)              16, with trim_en, trim_done and trim_range low
searching (trim_en high)       trial codes, starting at 16
idle, fuse_valid high          fuse_code, first loaded on the third clock after fuse_valid rises
idle, fuse_valid low           held (the searched code, the last fused code, or 16)
============================== ================================================================

A search starts three clocks after trim_start rises and runs for 24 clocks, with trim_en high. Only
a rising edge starts one, so a trim_start held high starts exactly one search, and the next search
needs trim_start low and then high again. The edge is detected after the synchronizer. A rising
edge while trim_en is high is ignored, except in the last two clocks of the search, where it starts
another search once the first ends. A trim_start that rose earlier and is still high when the
search ends does not start another. A pulse shorter than a clock starts one complete search if a
rising clock edge samples it high, and nothing otherwise. The start flops reset high, so a
trim_start held high through reset starts nothing.

rst_n low ends a search at once and returns every output to its reset value. The next rising edge
of trim_start then runs a complete search.

In mission mode fuse_valid is high, trim_start is low and the pins carry the fused code. A search
overrides the fuse until trim_done. When the search ends with fuse_valid high, the fused code
replaces the searched code on the clock on which trim_done rises, whether fuse_valid was high at
the start or rose during the search, while trim_range still reports the search. With fuse_valid
low the searched code stays on the pins until fuse_valid rises, and when fuse_valid falls the last
code is held. fuse_code is not synchronized, so it must be stable while fuse_valid is high and for
two clocks after it falls.
