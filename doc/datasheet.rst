pa60 datasheet
==============

pa60 is a 60 GHz power amplifier hard macro on IHP SG13G2 for the transmit output of a short-range
data link. A single-ended 50 ohm input drives an npn13G2 common-emitter driver through a lumped
balun, and a lumped transformer couples the driver to a capacitively neutralized pseudo-differential
npn13G2 output pair. A lumped output balun delivers the power into a single-ended 50 ohm load. The
output pair's base bias comes from a trimmed 5-bit current DAC, and a class-B detector on the output
collectors raises it with the swing (adaptive bias). At test a replica of the output pair and a
current comparator let the trim logic search the DAC code, which is then fused.

The drawn core (both RF stages, the adaptive bias and the DAC) is clean in DRC and LVS, and every
figure of this datasheet that comes from transistors was simulated on its extracted layout
(capacitance only), with the comparator and the top level's coils as netlists.

.. code-block:: text

               vcc              vcc                    vcc
                |                |                      |
   rf_in -> [input balun] -> [driver] -> [interstage] -> [output pair] -> [output balun] -> rf_out
                | ct              ^            | ct          |   ^
                +-- driver bias --+            +-- vb_out <--+---+-- [adaptive bias] <-- detector senses collectors
                        ^                              ^
                        +---- ib_driver --[bias DAC]-- ib_output
                                             ^ code[4:0]
      trim_ref -> [trim comparator: replica on vb_out] -> trim_high -> [trim logic] -> code[4:0], trim_done

.. image:: pa60_core.png
   :alt: layout of the drawn core pa60_core

Pins
----

============== ========= ==================================================================
pin            direction function
============== ========= ==================================================================
rf_in          input     RF input, 50 ohm, single-ended
rf_out         output    RF output into 50 ohm, single-ended
vcc            supply    1.14 V to 1.26 V
vss            ground    pad ground, also the baluns' return
code[4:0]      input     bias DAC code, driven by the trim logic
adaptive_en    input     high enables the detector, low holds the bias at its quiescent value
trim_en        input     powers the replica and the comparator during a search
trim_ref       input     tester current, 4.04 mA sourced into the pin during trim
trim_high      output    comparator result, high when the replica current exceeds trim_ref
clk            input     logic clock, 10 MHz, needed in mission mode too
rst_n          input     logic reset, active low
trim_start     input     a rising edge starts a search
fuse_valid     input     the fuses hold a code
fuse_code[4:0] input     fused code
trim_done      output    high after a search until the next start or reset
trim_range     output    the search ended at code 0 or 31
============== ========= ==================================================================

The logic's ports and states are described in the bias trim notes (section Logic).

Operating conditions
--------------------

=================== ======================== ===========================================
quantity            range                    corner of the rows
=================== ======================== ===========================================
supply              1.14 V to 1.26 V         1.2 V tt, 1.14 V slow, 1.26 V fast_cold
temperature         -20 C to 85 C            27 C tt, -20 C cold, 85 C hot
carrier             60 GHz
source and load     50 ohm
trim                27 C, 1.2 V, no RF input
=================== ======================== ===========================================

The corners are tt (typical devices, 1.2 V, 27 C), slow_cold (slow devices and passives, 1.14 V,
-20 C), slow_hot (slow, 1.14 V, 85 C) and fast_cold (fast, 1.26 V, -20 C). Every RF figure is taken on
a part trimmed at 27 C and 1.2 V on its own process and then measured at the corner.

Results
-------

The table lists every row of the amplifier's configuration with its limit and the value at each
corner, from the whole CI run named in its first line. Where a row has mismatch samples or several
supplies and temperatures, the cell gives their range. Every transistor figure is from the extracted
core, the model rows from the envelope model fitted at the same corner, and the logic and flow rows
from RTL and the routed logic. The sign-off command's own table labels the rows "schematic" because the
trim comparator, which every bench holds, has no layout. The specification places it outside the drawn
core, so it is simulated from its schematic netlist beside the extracted core.

.. include:: datasheet_rows.rst

The peak collector-emitter voltage of an output transistor at 1.26 V and 6 dBm out, 1.71 V to 1.76 V
(vce_peak, drive bench, CI run of 4074c17, extracted core), exceeds the npn13G2 BVceo of the kit's
process specification (SG13G2 Process Specification, Bipolar Parameters, npn13g2 with an emitter of
0.07 um by 0.9 um: 1.6 V typical, 1.4 V minimum) and stays below its BVcbo (4.8 V typical, 3.8 V
minimum).

Curves
------

.. image:: figures/gain_pae.png
   :alt: gain and PAE against output power at tt, from the transistors and from the model

.. image:: figures/ampm.png
   :alt: AM-PM against output power at tt, from the transistors and from the model

.. image:: figures/trim.png
   :alt: quiescent current before and after trim over 20 mismatch samples

The gain, PAE and AM-PM curves come from the envelope model fitted at tt, with the transistor
points of the model bench's own drive staircase beside them. The trim plot shows the output pair's
current at code 16 and after the search, for 20 mismatch samples of each process at 27 C and 1.2 V.
``make datasheet`` regenerates every plot and the results table from the last whole run
(``make signoff``, which it runs first if there is none).

Production trim
---------------

The trim runs at 27 C and 1.2 V with no RF input and adaptive_en high, with the clock running.

1. Hold rst_n low for at least two clocks, then release it. fuse_valid stays low.
2. Source 4.04 mA into trim_ref, which is half of the 8.0 mA target plus 1% for the replica's
   share. The pin sits within about 50 mV of vcc near the decision and about 0.4 V above vcc before
   the search starts, so the source compliance must reach vcc + 0.5 V.
3. Raise trim_start. The logic raises trim_en three clocks later, powers the replica for four clocks
   and then decides one bit every four clocks.
4. Wait for trim_done, 27 clocks (2.7 us at 10 MHz) after trim_start rises. Read trim_range and
   code[4:0].
5. Reject the part if trim_range is high, because its current lies outside the DAC's range.
6. Stop forcing trim_ref and fuse code[4:0].
7. In mission mode fuse_valid is held high, and the logic loads the fused code on the third clock
   after it rises.

The trim leaves the output pair's current within -4.4% to +3.5% of its target over 20 mismatch
samples of each process (results table), and within -5.9% to +4.2% over 60 samples of the schematic
(60-sample trim record). Over 60 samples one slow_cold sample ended at code 30 and one fast_cold
sample at code 1, so the DAC's range does not yet cover the whole untrimmed spread with codes 2 to
29 to spare.

Self-heating
------------

The npn13G2 junctions heat with a time constant of about 5 ns, longer than the RF benches' 1 ns
windows. A 30 ns hold at 6 dBm out at tt read the gain 0.105 dB lower, the phase 0.50 degrees higher
and the supply current 1.25% lower after 1 ns than after 30 ns (self-heating notes). The compression
figures of the results table are pessimistic by about that much.

Rows not met
------------

The main figure is missed. OP1dB on the extracted core is far below 6 dBm at every corner, because
the detector's base nets carry as much routing capacitance as their coupling capacitors, so the
adaptive loop lifts the bias too little (output compression notes). The rows that follow from it
(gain and AM-PM at 6 dBm, adaptive gain, settling) are missed as well. Each missed row is listed
in the results table with its best figure, and with its reason in the project's pending file. The
redesign of the output pair's bias and neutralization is the next step.

K and mu are met at the driver bases and output collectors, with both baluns in place and their
single-ended ports open, on the capacitance-only extraction. With the inductance of the drawn
neutralization lines, which that extraction leaves out, the differential K and mu fall below 1 at
every corner (K 0.02 at tt; line sweep of the records configuration on the extracted core, outside
CI, stability notes), and the item stands in pending until the neutralization holds with it.
