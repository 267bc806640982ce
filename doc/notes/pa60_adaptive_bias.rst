Adaptive bias design notes
==========================

These failures were met in the envelope bench on the schematic at tt, with the RF cells as first
drawn.

Centre-tap resonance near the carrier
-------------------------------------

The first cut filtered vb_out with 0.38 pF of cap_cmim to ground. With the 30 pH feed to the
interstage centre tap and the 0.6 pF decoupling there, it formed a parallel resonance near 60 GHz in
the common mode. Under -20 dBm of drive a 65 GHz tone grew on vb_out to 0.2 V within 1 ns and the
output pair current climbed past 40 mA, with the loop open as well as closed. The capacitor was
removed, so the centre-tap decoupling alone holds vb_out at RF. The tone was then gone, and the
ripple at 60 GHz on vb_out was 12 mV at -20 dBm of drive.

Detector driven into saturation
-------------------------------

The 37 fF coupling capacitor put three quarters of the collector swing on the detector bases. At
-5 dBm of drive the bases reached 1.39 V against 0.6 V on the detector collectors, the base-collector
junctions conducted, and the transient stalled in the detector with a timestep too small. A 54 fF
cap_cmim from each detector base to ground now divides the swing to about a third, which keeps the
detector out of saturation up to saturation of the output pair and gave a loop gain of 0.15 at -20
dBm of drive.

Base current of the output pair unloads the reference
-----------------------------------------------------

Every base current drawn from vb_out comes out of the reference npn. Near saturation the output
pair's base-collector junctions conduct on the collector troughs, and the rectified base current
grows to several hundred microamperes. At -5 dBm of drive the reference current fell to about a
quarter of its idle value with the loop open and to about a third with it closed, and vb_out fell
from 0.87 V to 0.73 V. The detector, which adds at most a few hundred microamperes, cannot hold the
bias up against this, so near saturation the loop lowers the bias instead of raising it. A feed of
vb_out that sources base current from vcc (a follower needs a second Vbe, which 1.14 V does not
leave) or a detector several times stronger would be needed.

Simulator settings
------------------

With reltol=1e-4 the transient stalled near 0 dBm of drive in the output pair's self-heating, so the
envelope bench runs with reltol=1e-3. The injected step is 20 uA, about 4 mV on the reference
emitters, well above the error this tolerance leaves.
