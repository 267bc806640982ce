Stability design notes
======================

The four-port stability testbench places its ports on the driver bases and the output collectors,
with both baluns left open, and judges K and mu from 1 to 120 GHz in differential and common
mode at codes 0 and 31. Every figure below is from the schematic, code 31, at the corner named.

Common mode was unstable
------------------------

The pseudo-differential stages have no common-mode rejection, and the cross-coupled neutralization
adds to the collector-base capacitance in common mode instead of cancelling it. Every centre tap
carries only common-mode current, so the common-mode load of each stage is set by its centre-tap
network. On the first schematic the common mode had K of -0.48 and mu of -0.71 at tt (both at
19 GHz). Four causes were found:

- The 30 pH feeds resonate with the collector centre-tap decoupling (1.35 pF) near 25 GHz. Below
  that the driver's common-mode collector load is inductive, which with the doubled feedback
  capacitance gives a negative input resistance at the driver bases (about -0.8 ohm at 19 GHz).
- The supply decoupling (2.4 pF) and the 5 pH emitter return form a parallel resonance on vss_core
  at 46 GHz. Both stages return their common-mode current through vss_core, so it couples them.
- The 50 ohm resistor at the input balun centre tap was too high to load the driver bases in
  common mode.
- The interstage secondary centre tap was decoupled straight to vss_core, so the output pair's
  bases saw a purely reactive common-mode termination. At fast_cold this left a band near 44 GHz
  whose frequency followed the feed inductance.

Damping
-------

Each cause is damped with kit devices at the top level, so the leaf cells are unchanged. None of
the added resistors carries DC except the two base-feed resistors, which drop well under 1 mV.

.. list-table::
   :header-rows: 1

   * - Instance
     - Value
     - Purpose
   * - xr_vcc
     - 2.5 ohm (rppd 80 x 0.5 um) in series with the supply decoupling
     - damps the vss_core resonance
   * - xr_is_pct
     - 5 ohm (rppd 40 x 0.5 um) in series with the driver collector centre-tap decoupling
     - damps the feed resonance
   * - xr_out_pct
     - 2.5 ohm (rppd 80 x 0.5 um) in series with the output collector centre-tap decoupling
     - damps the feed resonance
   * - xr_drv_ct
     - 5 ohm (rppd 40 x 0.5 um), was 50 ohm
     - terminates the driver bases
   * - xr_is_sct
     - 10 ohm (rppd 20 x 0.5 um) between the interstage secondary centre tap and its
       decoupling, which now sits on the vb_out side (vb_is_ct)
     - terminates the output pair's bases

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - K differential
     - mu differential
     - K common
     - mu common
   * - tt
     - 4.04 (68.5 GHz)
     - 1.054 (120 GHz)
     - 5.62 (26 GHz)
     - 1.136 (1 GHz)
   * - fast_cold
     - 1.93 (71 GHz)
     - 1.043 (120 GHz)
     - 2.27 (27 GHz)
     - 1.136 (1 GHz)

Code 0 is better than code 31 in every column. The ac testbench gives 23.72 dB at tt, against
23.64 dB before the change. The driver current rises from 9.39 to 9.51 mA because its base feed
resistance fell. The quiet testbench at tt gives -262 dBm at rf_out and -121 dBV on the worst
internal node (vb_out, at 1.1 GHz). slow_cold gives a common-mode K of 11.1 and mu of 1.136.
slow_hot was run only as a plain deck outside the sign-off command, with the same corner models,
and gave a common-mode K of 11.9 and mu of 1.136.

The differential mu stays below the 1.1 design margin from 1 to 22 GHz and near 120 GHz at
every corner. The centre-tap networks do not touch the differential mode. Cutting the output
pair's neutralization capacitors from 4.5 to 4.2 um clears the band near 120 GHz (differential K
7.98 and mu 1.069 at 1 GHz at tt) for 1.2 dB less port gain at 60 GHz. A 2 ohm series base
resistance a side in either stage costs about 2.2 dB and helps less.

Sensitivity at fast_cold, with one coil parameter changed at a time:

.. list-table::
   :header-rows: 1

   * - Change
     - K common
     - mu common
   * - l_feed 20 pH
     - 2.25 (33 GHz)
     - 1.113 (1 GHz)
   * - l_return 8 pH
     - 1.09 (26 GHz)
     - 1.031 (26 GHz)
   * - l_return 3 pH
     - 4.28 (26 GHz)
     - 1.136 (1 GHz)
   * - l_rf 22 pH
     - 2.22 (26 GHz)
     - 1.144 (1 GHz)

The emitter return is the weakest point, so its estimate must be checked once the core is drawn.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Common-mode K, mu (worst, GHz)
     - Bands with mu below 1.1 (GHz)
   * - none, tt
     - -0.48 (19), -0.71 (19)
     - 17-34, 45-50, 62-75, 82-120
   * - 5 ohm in series with the decoupling of is_pct alone, tt
     - -0.49 (28), -0.15 (23)
     - 20-50, 80-108
   * - 5 ohm in series with the decoupling of out_pct alone, tt
     - -0.01 (106), -0.66 (18)
     - 18-20, 38-43, 66-120
   * - 15 ohm at is_pct, out_pct, is_sct or vb_drv_ct alone, tt
     - -1.7 to -0.6
     - moved between bands, no single tap fixes it
   * - ideal 3 ohm to ground through 100 pF at all four centre taps (probe only), tt
     - 0.55 (46), 0.77 (46)
     - 44-49, which 1 to 10 ohm at any one tap does not move
   * - 1.5 ohm in series with the supply decoupling, tt
     - -0.87 (19), -0.94 (19)
     - 17-29, 58-70, 86-120
   * - as above, and 5 ohm in series with the decoupling of is_pct and out_pct, tt
     - -0.03 (34), -0.11 (32)
     - 24-46, the driver bases at -0.1 - 8.6j ohm in common mode
   * - as above, and 10 ohm instead of 50 ohm at the input balun centre tap, tt
     - 1.92 (43), 1.14 (1)
     - none
   * - the same, fast_cold
     - 0.69 (44), 0.85 (44)
     - 40-48, 92-108
   * - 5 ohm at the input balun centre tap, 2.5 ohm at out_pct and at the supply, fast_cold
     - 1.79 (92), 1.14 (1)
     - none, but 50-59 with l_feed at 20 pH
   * - 3.3 or 1.25 ohm at out_pct, 8 ohm at is_pct, 2 pF at the collector taps, or 5 to 10 ohm
       from the output tap to vcc beside the feed, fast_cold
     - 0.25 to 0.92
     - each moves the band or brings back the 25 GHz feed resonance
   * - 10 ohm between the interstage secondary centre tap and its decoupling, fast_cold
     - 2.27 (27), 1.14 (1)
     - none, and none with l_feed from 20 to 45 pH

Over-neutralization at a crossing
---------------------------------

At the crossing of fast transistors (ff, hbt bcs) with slow passives (rppd and cap_cmim wcs), at
27 C and 1.2 V, the differential mode is potentially unstable: K is -3.80 and mu 0.429 at code 31,
with the least mu at 67 GHz, and the small-signal gain peaks at 33.8 dB at 69.5 GHz. The same
corner with only cap_cmim at wcs gives mu 0.441, and with only rppd at wcs mu 1.049. The
neutralization capacitors grow with the capacitor corner while the collector-base capacitance they
cancel shrinks on fast transistors, so the output pair is over-neutralized. The quiet
bench at the same crossing showed no oscillation with the real baluns. The crossing's figures and
runs are in the crossings document.

Neutralization window
---------------------

The stability testbench was run on scratch copies of the output and driver netlists with the
output pair's neutralization capacitor side changed, alone or with the output shunt resistor
shortened or with an ideal series inductance (loss at Q = 15) in every neutralization branch. Each
run takes about 2 s. The figures are the differential minima at code 31, and the port gain is the
differential S21 at 60 GHz between the stability ports, a proxy for the stage gain.

.. table:: Output neutralization capacitor, schematic, differential K and mu

   ================================ ============== ============== ======================= ==========
   change                           tt             fast_cold      fast transistors,       port gain
                                                                  slow passives           tt (dB)
   ================================ ============== ============== ======================= ==========
   none (4.5 um)                    4.40, 1.069    2.02, 1.058    -2.79, 0.477            25.6
   4.2 um                           8.49, 1.070    4.87, 1.070    0.83, 0.987             24.4
   4.1 um                           8.16, 1.070    3.49, 1.070    3.50, 1.058             24.1
   4.0 um, driver 4.3 um            4.72, 1.070    0.39, 0.943    7.00, 1.070             24.0
   3.8 um                           2.68, 1.070    -4.79, 0.712   5.69, 1.070             23.4
   4.2 um, shunt l = 0.5 um         9.71, 1.070    5.53, 1.070    2.35, 1.042             22.6
   4.1 um, 5 pH in every branch     9.73, 1.070    4.78, 1.070    0.64, 0.987             24.2
   4.1 um, 8 pH in every branch     9.87, 1.070    5.79, 1.070    0.12, 0.144             24.2
   4.0 um, driver 4.3 um, 8 pH      6.03, 1.070    1.11, 1.009    0.83, 0.996             24.0
   ================================ ============== ============== ======================= ==========

Too little neutralization fails at fast_cold near 46 GHz and too much fails at the crossing near
72 GHz, so the usable side of the output capacitor lies between about 4.05 um and 4.2 um, a window
of about 7% in capacitance. The output capacitors were cut to 4.1 um, the middle of that window,
for about 1.5 dB less port gain at 60 GHz.

A series inductance in the branch raises the branch's effective capacitance with frequency, so it
over-neutralizes above the carrier. With 5 pH or more the window closes, and no capacitor side
holds both fast_cold and the crossing. The crossed lines as drawn are estimated at 27 pH to 31 pH
(layout notes). A shorter shunt resistor across the output bases widens the window for about
1.5 dB more gain, and a series rppd in the branch made every case worse. The lines must therefore
be drawn much shorter, or the stage needs more damping than the shunt gives, before the extracted
core can count as stable with its line inductance.

With 15 pH in every branch of both stages, the output capacitor side was swept over 3.9, 4.0 and
4.1 um against the driver's over 4.0, 4.2 and 4.4 um. None of the nine pairs held K above 1 at both
fast_cold and the crossing. The least failing pairs were 4.0 um with 4.4 um (fast_cold K 2.56, the
crossing K 0.32 and mu -0.91 at 120 GHz) and 4.0 um with 4.2 um (fast_cold K 1.60, the crossing K
-0.47). With the inductance in the driver alone, its capacitor cut to 4.2 um cleared the crossing
(K 1.57, mu 1.044), so the driver's own window matters as much as the output pair's. A shorter
driver shunt (l = 0.5 um) or a smaller output emitter bypass (14 um) did not clear the crossing
at 15 pH either.

Line inductance on the extracted core
-------------------------------------

The extracted core is capacitance only, so the crossed collector lines that feed the neutralization
capacitors carry no inductance in it. The line_sweep bench of the records configuration copies the
extracted netlist of its corner and places an inductance of 1 pH per um, with its loss at Q = 15 at
60 GHz, in series with each neutralization capacitor on the collector side. It then runs the deck of
the stability testbench at codes 31 and 0 and reads K and mu with the stability bench's own script.
The lengths are those after the output capacitors were moved (layout notes, Crossing lengths).

=========================  ==============  ==========  ======================
capacitor                  line            length      inductance at scale 1
=========================  ==============  ==========  ======================
pa_in_n to pa_out_p        output, left    26.6 um     26.6 pH, 0.669 ohm
pa_in_p to pa_out_n        output, right   27.9 um     27.9 pH, 0.701 ohm
drv_in_n to drv_out_p      driver, left    29.4 um     29.4 pH, 0.739 ohm
drv_in_p to drv_out_n      driver, right   30.7 um     30.7 pH, 0.772 ohm
=========================  ==============  ==========  ======================

Every inductance and its loss was scaled by 0.5, 1 and 1.5. At scale 1 the four capacitors were
also run with w and l scaled by the square root of 0.9 and of 1.1, for 0.9 and 1.1 times their
area. The first case of each corner is the netlist as extracted, and at tt it gives exactly the
figures of the stability bench (``signoff sim signoff/pa60.toml stability --corner tt``). The sweep
was run outside CI on commit 81c3fb1 with the core extracted by signoff from
``build/layout/pa60_core.gds``::

   signoff sim records/pa60_records.toml line_sweep --corner tt,slow_cold,slow_hot,fast_cold -j 2

Each case takes about 3 s to 5 s of CPU. The figures below come from the extracted layout. They are the
minima over both codes from 1 to 120 GHz, with the frequency in GHz in parentheses.

.. table:: Extracted core with the crossed lines in series, K and mu

   ========= ============================== ============== =============== ============ =========
   corner    case                           K differential mu differential K common     mu common
   ========= ============================== ============== =============== ============ =========
   tt        none (as extracted)            7.25 (86)      1.069 (1)       6.76 (26)    1.136 (1)
   tt        0.5 x drawn lines              5.48 (104.5)   1.016 (120)     6.75 (26)    1.136 (1)
   tt        drawn lines                    0.022 (120)    -0.958 (120)    6.74 (26)    1.136 (1)
   tt        1.5 x drawn lines              0.015 (76.5)   -0.949 (120)    6.73 (26)    1.136 (1)
   tt        drawn lines, 0.9 x capacitance -1.02 (120)    0.970 (120)     6.89 (26.5)  1.136 (1)
   tt        drawn lines, 1.1 x capacitance -0.14 (72)     -0.958 (120)    6.59 (26)    1.136 (1)
   slow_cold none (as extracted)            9.60 (84.5)    1.069 (120)     12.03 (26)   1.136 (1)
   slow_cold 0.5 x drawn lines              5.81 (100)     1.016 (120)     12.02 (26)   1.136 (1)
   slow_cold drawn lines                    -3.30 (120)    -0.528 (101)    12.02 (26)   1.136 (1)
   slow_cold 1.5 x drawn lines              0.22 (73.5)    -0.962 (120)    12.01 (26)   1.136 (1)
   slow_cold drawn lines, 0.9 x capacitance -2.22 (120)    0.983 (120)     12.16 (26)   1.136 (1)
   slow_cold drawn lines, 1.1 x capacitance -1.40 (120)    -0.938 (110.5)  11.87 (25.5) 1.136 (1)
   slow_hot  none (as extracted)            12.19 (83.5)   1.068 (120)     14.71 (25)   1.136 (1)
   slow_hot  0.5 x drawn lines              8.99 (93.5)    1.031 (120)     14.71 (25)   1.136 (1)
   slow_hot  drawn lines                    -2.65 (120)    0.976 (104.5)   14.71 (25)   1.136 (1)
   slow_hot  1.5 x drawn lines              -1.86 (120)    -0.941 (104)    13.50 (120)  1.136 (1)
   slow_hot  drawn lines, 0.9 x capacitance 4.37 (108.5)   1.009 (120)     14.84 (25.5) 1.136 (1)
   slow_hot  drawn lines, 1.1 x capacitance -4.74 (120)    -0.638 (98)     14.57 (25)   1.136 (1)
   fast_cold none (as extracted)            2.93 (50)      1.069 (1)       2.70 (27)    1.136 (1)
   fast_cold 0.5 x drawn lines              1.48 (120)     1.004 (120)     2.69 (27)    1.136 (1)
   fast_cold drawn lines                    0.74 (91.5)    -0.933 (120)    2.69 (27)    1.136 (1)
   fast_cold 1.5 x drawn lines              -0.75 (76.5)   -0.889 (120)    2.68 (27)    1.136 (1)
   fast_cold drawn lines, 0.9 x capacitance -0.50 (46.5)   -0.943 (120)    2.80 (27.5)  1.136 (1)
   fast_cold drawn lines, 1.1 x capacitance -1.03 (73)     -0.906 (120)    2.57 (27)    1.136 (1)
   ========= ============================== ============== =============== ============ =========

With the lines as drawn the differential K and mu are both below 1 at every corner, with K at 0.022
at tt, -3.30 at slow_cold, -2.65 at slow_hot and 0.74 at fast_cold. At 1.5
times the inductance both K and mu are below 1 at every corner. At half the inductance every
corner holds, although the differential mu falls to 1.004 at 120 GHz at fast_cold. A 10% change of
the neutralization capacitance does not recover the drawn lines. At 0.9 times the capacitance only
slow_hot holds (K 4.37, mu 1.009), and K and mu are below 1 at the other three corners. At 1.1 times the capacitance K and mu are below 1 at every corner.
The common mode holds in every case, with K at least 2.57 and mu 1.136. Scales between 0.5 and 1
were not run.

Series resistance in the lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To see whether damping the neutralization branch recovers the lines as drawn, the line_sweep bench
also adds an ideal resistance in series with each of the four lines at scale 1, on top of the line's
own loss. It carries 3, 6, 12 and 24 ohm at the drawn capacitance, and 12 ohm at 0.85 and 1.15 times
the capacitance. The resistor is a plain SPICE element, not an rppd device, so its parasitic
capacitance is absent. The sweep was run outside CI, with the bench and insertion as they now stand, on the
core extracted by signoff from ``build/layout/pa60_core.gds``::

   signoff sim records/pa60_records.toml line_sweep --corner tt,slow_cold,slow_hot,fast_cold -j 2

The cases of the previous table gave the same figures in this run. The figures below come from the
extracted layout with the lines added and are read as in the previous table. The last column says
whether the differential K and mu are both above 1.

.. table:: Extracted core with the drawn lines and a series resistance, K and mu

   =========  ==========================  ==============  ===============  ============  =========  ============
   corner     case                        K differential  mu differential  K common      mu common  differential
   =========  ==========================  ==============  ===============  ============  =========  ============
   tt         drawn lines, 3 ohm          -1.61 (120)     -0.808 (105.5)   6.84 (26)     1.136 (1)  fails
   tt         drawn lines, 6 ohm          -1.38 (120)     0.082 (99.5)     6.93 (26)     1.136 (1)  fails
   tt         drawn lines, 12 ohm         -0.35 (102.5)   0.829 (96.5)     7.12 (26)     1.136 (1)  fails
   tt         drawn lines, 24 ohm         -1.34 (51.5)    0.649 (91.5)     7.50 (26)     1.136 (1)  fails
   tt         12 ohm, 0.85 x capacitance  0.48 (47)       0.962 (48)       7.25 (26.5)   1.136 (1)  fails
   tt         12 ohm, 1.15 x capacitance  -1.59 (59)      -0.924 (101.5)   7.03 (25.5)   1.136 (1)  fails
   slow_cold  drawn lines, 3 ohm          -2.88 (120)     0.875 (99)       12.15 (26)    1.136 (1)  fails
   slow_cold  drawn lines, 6 ohm          -0.43 (108)     0.950 (99)       12.29 (25.5)  1.136 (1)  fails
   slow_cold  drawn lines, 12 ohm         0.67 (97)       0.987 (96)       12.56 (25.5)  1.136 (1)  fails
   slow_cold  drawn lines, 24 ohm         -0.46 (51)      0.857 (51.5)     13.10 (25.5)  1.136 (1)  fails
   slow_cold  12 ohm, 0.85 x capacitance  3.12 (48)       1.065 (120)      12.62 (26)    1.136 (1)  holds
   slow_cold  12 ohm, 1.15 x capacitance  -1.27 (57.5)    -0.440 (92)      12.53 (25)    1.136 (1)  fails
   slow_hot   drawn lines, 3 ohm          1.24 (104)      1.003 (106)      14.86 (25)    1.136 (1)  holds
   slow_hot   drawn lines, 6 ohm          2.74 (98)       1.023 (105.5)    15.01 (25)    1.136 (1)  holds
   slow_hot   drawn lines, 12 ohm         5.25 (93.5)     1.055 (101.5)    15.31 (25)    1.136 (1)  holds
   slow_hot   drawn lines, 24 ohm         4.17 (88)       1.069 (1)        15.91 (25)    1.136 (1)  holds
   slow_hot   12 ohm, 0.85 x capacitance  7.96 (49)       1.069 (1)        15.34 (25.5)  1.136 (1)  holds
   slow_hot   12 ohm, 1.15 x capacitance  0.73 (94.5)     0.984 (93)       15.32 (24.5)  1.136 (1)  fails
   fast_cold  drawn lines, 3 ohm          0.88 (104)      -0.952 (120)     2.74 (27)     1.136 (1)  fails
   fast_cold  drawn lines, 6 ohm          -0.14 (120)     -0.969 (120)     2.80 (27)     1.136 (1)  fails
   fast_cold  drawn lines, 12 ohm         -1.29 (120)     -0.983 (112.5)   2.92 (27)     1.136 (1)  fails
   fast_cold  drawn lines, 24 ohm         -2.98 (50)      -1.011 (105)     3.16 (27)     1.136 (1)  fails
   fast_cold  12 ohm, 0.85 x capacitance  -3.64 (44.5)    0.579 (50)       3.04 (27.5)   1.136 (1)  fails
   fast_cold  12 ohm, 1.15 x capacitance  -2.08 (61)      -0.978 (120)     2.82 (26.5)   1.136 (1)  fails
   =========  ==========================  ==============  ===============  ============  =========  ============

No resistance that was run holds the differential K and mu above 1 at every corner. At the drawn
capacitance only slow_hot holds, and it holds at every resistance. The tt, slow_cold and fast_cold
corners fail at every resistance. The 12 ohm case comes closest at tt (K -0.35, mu 0.829) and at
slow_cold (K 0.67, mu 0.987), and it was taken as the best of the four for the capacitance cases.
At fast_cold the differential mu stays between -0.95 and -1.01 at 105 GHz to 120 GHz whatever the
resistance. At 24 ohm the least K moves down to about 50 GHz at every corner except slow_hot.

With 12 ohm and 0.85 times the capacitance, slow_cold and slow_hot hold, tt just fails (K 0.48 and
mu 0.962 near 48 GHz) and fast_cold fails (K -3.64, mu 0.579 near 50 GHz), which is the failure of
too little neutralization. With 12 ohm and 1.15 times the capacitance every corner fails. Because
no resistance held every corner, no capacitance tolerance can be given, and the 0.9 and 1.1 times
capacitance cases with a resistance were not run. The common mode holds in every case, with K at
least 2.74 and mu 1.136.

A series resistance also costs neutralization at 60 GHz. It puts the branch current partly in phase
with the collector voltage, so less of the collector-base capacitance is cancelled at the carrier
and the stage's gain and reverse isolation can be expected to fall. Gain, output power and compression with the added
resistance were not run.

Shorter crossings
~~~~~~~~~~~~~~~~~

The same bench also scales the lines to 0.6, 0.7 and 0.8 times their drawn inductance, and runs half
the drawn inductance at 0.9 and 1.1 times the capacitance, which is the window that the
neutralization must hold. The run was outside CI on the extracted core, with the bench as it now
stands (``signoff sim records/pa60_records.toml line_sweep --corner tt,slow_cold,slow_hot,fast_cold
-j 4``). The table gives the least differential K and mu over both codes from 1 to 120 GHz. The
common mode held in every case.

.. table:: Extracted core with shorter crossed lines, differential K and mu

   =========  ==========================  ==============  ===============
   corner     case                        K differential  mu differential
   =========  ==========================  ==============  ===============
   tt         0.5 x drawn lines           5.48 (104.5)    1.016 (120)
   tt         0.6 x drawn lines           0.97 (120)      1.000 (120)
   tt         0.7 x drawn lines           -1.16 (120)     0.981 (120)
   tt         0.8 x drawn lines           -1.57 (120)     0.934 (109)
   tt         0.5 x, 0.9 x capacitance    3.78 (48.5)     1.052 (120)
   tt         0.5 x, 1.1 x capacitance    -1.76 (120)     0.973 (111)
   slow_cold  0.5 x drawn lines           5.81 (100)      1.016 (120)
   slow_cold  0.6 x drawn lines           2.04 (120)      1.003 (120)
   slow_cold  0.7 x drawn lines           -1.70 (120)     0.990 (118.5)
   slow_cold  0.8 x drawn lines           -3.35 (120)     0.969 (108)
   slow_cold  0.5 x, 0.9 x capacitance    6.95 (49.5)     1.047 (120)
   slow_cold  0.5 x, 1.1 x capacitance    -2.20 (120)     0.985 (109.5)
   slow_hot   0.5 x drawn lines           8.99 (93.5)     1.031 (120)
   slow_hot   0.6 x drawn lines           6.52 (97)       1.022 (120)
   slow_hot   0.7 x drawn lines           4.21 (101.5)    1.012 (120)
   slow_hot   0.8 x drawn lines           2.07 (110.5)    1.004 (120)
   slow_hot   0.5 x, 0.9 x capacitance    10.15 (51.5)    1.052 (120)
   slow_hot   0.5 x, 1.1 x capacitance    2.99 (101.5)    1.011 (120)
   fast_cold  0.5 x drawn lines           1.48 (120)      1.004 (120)
   fast_cold  0.6 x drawn lines           -0.45 (120)     0.969 (120)
   fast_cold  0.7 x drawn lines           -0.22 (120)     0.344 (113)
   fast_cold  0.8 x drawn lines           0.63 (116.5)    -0.942 (120)
   fast_cold  0.5 x, 0.9 x capacitance    -1.39 (45.5)    0.835 (48.5)
   fast_cold  0.5 x, 1.1 x capacitance    -0.42 (120)     -0.593 (111.5)
   =========  ==========================  ==============  ===============

Every corner holds only up to about half the drawn inductance, 13 pH to 15 pH a line, and
fast_cold and tt fail already at 0.6 times. Even at half the inductance the capacitance window is
narrower than 10% either side: fast_cold fails at both 0.9 and 1.1 times the capacitance, and tt
and slow_cold at 1.1 times. Shorter crossings alone therefore cannot give the neutralization the
margin that the redesign must show, and the output pair needs a neutralization whose branch
inductance is far smaller than a crossed line of 13 um or more, or a stage that is stable without
the exact cancellation.
