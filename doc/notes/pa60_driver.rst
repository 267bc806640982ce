Driver design notes
===================

These failures were met while the driver was first simulated on the schematic at tt, inside the
top level with its coils, the output pair and the bias cells.

Over-neutralized driver
-----------------------

The first cut had 5 um by 5 um neutralization capacitors (38 fF) against about 19 fF of
base-collector capacitance in each four-instance array. The ac sweep showed a 41 dB peak 1 GHz
wide at 50 GHz. The capacitors were cut to 3.5 um, and then set to 4.5 um (31 fF), which left the
differential input resistance of the driver positive from 40 to 80 GHz once the ground loop below
was removed. The capacitance that the neutralization has to cancel is larger than the device's
own base-collector capacitance, because the base and collector wiring adds to it.

Gain peak from a shared ground return
-------------------------------------

With the input balun's primary and the output balun's secondary returned to the core's emitter
return (5 pH), the load current developed a voltage across that inductance in series with the
input, and the ac sweep peaked at 45 to 52 GHz with 30 dB to 59 dB of gain, however the driver
was neutralized or damped. A 50 ohm shunt across the driver input or a damping resistor at the
interstage centre tap did not move the peak. Both baluns' ground ends now go to the pad ground
vss, so only the core's own common-mode current flows in the emitter return, and the response is
smooth with its peak at 59 GHz.

Gain far above the plan
-----------------------

Once both stages were neutralized and the coils tuned, the ac bench gave 32 dB at 60 GHz. The
drive bench takes its phase reference at -20 dBm input, which would then sit 4 dB into
compression. A 160 ohm rppd across the bases of each stage (the driver's and the output pair's)
lowers the input Q and brings the gain to 23.6 dB at tt, with the 3 dB band from 54 to 69 GHz.

Bias current below target
-------------------------

The reference npn is one emitter against 20 a side, so 250 uA from the DAC should give 10 mA. The
operating point gives 9.4 mA at tt, because ib_driver arrives at about 240 uA and the base current
of the arrays drops a few millivolts across the bias feed and the centre-tap resistor. With the
code trimmed at 27 C the driver runs at 8.8 mA at slow_hot and 6.7 mA at slow_cold, because
ib_driver follows the DAC's reference over temperature. The driver cannot correct this itself.
