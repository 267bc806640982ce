Trim comparator design notes
============================

These failures were met while the comparator was first simulated on the schematic at tt, with
stand-in netlists for the DAC, adaptive bias, output pair and driver.

Second stage tripped off balance
--------------------------------

A simple NMOS mirror under the common-gate pair gave a first-stage gain near 30, and the second
stage tripped about 40 mV away from the balance point at its input. Referred to the pin that is
about 1.5 mV, and a code sweep of the replica against the forced current flipped one code early.
The mirror was cascoded and the second stage became a PMOS common source with its own mirror
load. A DC sweep of the comparator alone then flipped within 0.5 mV of balance.

Input bias current shifted the threshold
----------------------------------------

With 65 uA in the common-gate pair for speed, the input device's bias current, which is drawn from
the pin, moved the threshold by 65 uA (0.8 of a code step) and the search in d_cosim ended one code
low. A 100 ohm resistor matched to the pin's resistor now drops the reference side by the same bias
current. The trim bench at tt then ended on code 19, the code at which a slow code sweep flips.

Sampler amplifier offset
------------------------

The amplifier that holds the sampler's base at vb_out balanced 24 mV away from it, because its
load sat far from the base-current source's gate voltage. The sampler ran 30% above the replica's
density and sank 7.0 uA from vb_out in mission mode against 5.0 uA of replica base current in trim
mode. The loads were resized to the source's gate voltage and the mirrors lengthened; an operating
point of the comparator alone at tt gives 5.19 uA against 4.98 uA.

Clock edges through x in d_cosim
--------------------------------

The first search deck used an adc_bridge with a 20 mV band between its 0 and 1 thresholds. A clock
edge then passed through x, which Verilog counts as two rising edges, and some bits took three
clocks. The bridge now has one threshold at half the supply.
