Output compression design notes
===============================

The 1 dB compression point is set by how far the output pair's average current can follow the
swing. Every figure below is from the schematic, run on a scratch copy of the compress testbench
netlist at tt unless a row says slow_cold, with the adaptive bias cell as last revised (9 fF
detector coupling, base stoppers, no vb_out filter). The input is a staircase of 60 GHz levels in
one transient, held 1 ns each after a 20 ps ramp, and the gain is read from the fundamental over the
last 24 periods of each level. The first level (-40 dBm, held 0.7 ns) gives the small-signal
gain. The DAC code is held at the code that the trim search found for the unchanged cells (17 at tt,
27 at slow_cold), so the quiescent current of a changed circuit is not trimmed.

Compression starts at small swing
---------------------------------

With the 100 ohm ballast the gain has already fallen 1.2 dB at 0.4 dBm output. The driver is not
the cause, because its differential output follows the source to within 0.4 dB up to -12.5 dBm of
drive. The output pair's voltage gain from base to collector falls first.

.. table:: Unchanged circuit, tt, amplitudes of the differential fundamental

   =========== ============= ================ ================== ================ =========
   drive (dBm) driver (mV)   pair bases (mV)  collectors (mV)    emitter dc (mV)  vb_out (V)
   =========== ============= ================ ================== ================ =========
   -40         17            14               97                 52               0.871
   -22         137           114              667                61               0.871
   -19         193           162              857                68               0.872
   -15.5       285           243              1135               83               0.874
   -12.5       390           337              1459               103              0.879
   =========== ============= ================ ================== ================ =========

At -22 dBm the swing on each base is 57 mV, over two thermal voltages. A device with its emitter
held at RF then needs its average current to rise by about the modified Bessel factor I0(x) of the
swing (2.6 times at x = 2.2) to keep its fundamental growing linearly. The emitter cap_cmim holds the
emitter only at RF, so on the envelope the 100 ohm ballast returns every extra 0.5 mA of an instance
as 50 mV of lost base drive. The average current rose by only 16% at -22 dBm and by 98% at
-12.5 dBm. vb_out did not sag over this range (it rose by 8 mV), so the reference is not unloaded
by base current before the 1 dB point at tt.

Trials
------

Each row is one change on the unchanged circuit. Ballast is the value per Nx = 2 output instance,
and the reference npn in the adaptive bias carries the same ballast scaled (twice the value per
Nx = 1 instance). Detector x2 and x3 repeat the mirror's output PMOS (w = 60 um, l = 0.15 um,
ng = 12) two or three times, with the bleed sinks at ib_output repeated alike so that the standing
current hardly changes (0.1 mA to 0.2 mA more supply current per copy). The supply current is at the small-signal level and includes the driver.

.. table:: Staircase trials

   ============================== ========= ============ ============ ============= ==============
   change                         corner    gain (dB)    supply (mA)  OP1dB (dBm)   drop at 6 dBm
   ============================== ========= ============ ============ ============= ==============
   none                           tt        23.69        19.04        -2.7          3.5 dB
   ideal buffer to vb_out [#]_    tt        23.85        19.33        -2.0          3.3 dB
   detector x2                    tt        23.70        19.17        -2.1          3.1 dB
   ballast 50 ohm                 tt        23.78        19.13        1.2           2.1 dB
   ballast 50 ohm, detector x2    tt        23.82        19.30        1.6           1.7 dB
   ballast 25 ohm                 tt        23.81        19.19        3.7           1.3 dB
   ballast 12.5 ohm               tt        23.78        19.23        8.7           0.8 dB
   ballast 12.5 ohm, detector x2  tt        23.83        19.43        9.3           0.5 dB
   ballast 12.5 ohm, detector x3  tt        23.88        19.62        9.6           gain +0.1 dB
   ballast 12.5 ohm               slow_cold 20.83        14.45        2.5           1.3 dB
   ballast 12.5 ohm, detector x2  slow_cold 20.69        14.34        4.6           1.0 dB
   ballast 12.5 ohm, detector x3  slow_cold 20.55        14.24        above 7.3     0.8 dB
   ============================== ========= ============ ============ ============= ==============

.. [#] A controlled source copies ib_output onto vb_out in place of the rppd XRF, to test
   whether base current drawn from the reference limits the 1 dB point. It is no candidate.

With ballast 25 ohm the drop stays between 1.0 dB and 1.5 dB from 3.7 dBm to 8.2 dBm, so its
1 dB point is a poor measure of how close it is. At slow_cold the gain falls about 0.5 dB below
the small-signal figure already at -22 dBm of drive and then stays nearly flat, so the stronger
detector decides whether the flat part lies above or below the 1 dB line. With detector x3 the gain rises
again near 6 dBm (by 0.2 dB at slow_cold and to 0.14 dB above the small-signal gain at tt), which is
the loop's positive feedback showing.

A staircase run from above (-11 dBm down to -22 dBm of drive) checks that the loop is not
bistable. With ballast 12.5 ohm at tt the gain agreed with the run from below within 0.1 dB at
every level, and the 1 dB point was 8.7 dBm both ways. With detector x2 the directions differed
by up to 0.20 dB at tt (at -17 dBm) and 0.10 dB at slow_cold, and the 1 dB point read 9.3 dBm
both ways at tt and 4.6 dBm from below against 7.2 dBm from above at slow_cold, where the drop lies
between 0.9 dB and 1.0 dB from 4 dBm to 7 dBm. With detector x3 at slow_cold the two
directions differed by up to 0.21 dB (at -14 dBm), and the gain still moved by 0.2 dB between
0.4 ns and 1 ns into a level, so that detector is too strong for the settling row.

Base current fed from vcc
-------------------------

The reference npn was taken out of its diode connection, its collector (ib_output) driving an NMOS
(w = 4 um, l = 0.5 um) whose drain feeds a PMOS mirror (1 to 4) from vcc into vb_out, with 40 uA
sunk at vb_out and 0.15 pF on ib_output. With ballast 12.5 ohm the gain moved by up to 0.6 dB between
0.4 ns and 1 ns into a level and was not monotonic in drive, so the added loop rings as sized. It
also raised the untrimmed quiescent supply current to 21.3 mA. It was not pursued, because vb_out
held within 10 mV to 9 dBm at tt without it.

Ballast and trim matching
-------------------------

The trim compares a replica, and the replica's error against the output arrays is 10% x s x
sqrt(1/16 + 1/16) (pa60 architecture, Bias trim and its error budget), with s = Vt/(Vt + I R) at 0.5 mA per instance.
The worst of 60 samples adds 2.5 times the random terms (this one and the 0.4% of the mirrors) to
1% of quantization, 0.5% of DNL and 0.5% systematic.

.. table:: Ballast against the trim budget (27 C)

   ============== ========== ======= ==================== ===================
   ballast (ohm)  I R (mV)   s       replica error (1σ)   worst of 60
   ============== ========== ======= ==================== ===================
   100            50         0.34    1.2%                 5.2%
   50             25         0.51    1.8%                 6.6%
   25             12.5       0.67    2.4%                 8.0%
   12.5           6.3        0.81    2.9%                 9.2%
   ============== ========== ======= ==================== ===================

Against the specification's 6% only the 100 ohm ballast passes. Holding 1.2% at 12.5 ohm would need
about 90 instances in the arrays and in the replica. The compression and the trim therefore pull the
ballast in opposite directions, and no passive value tried meets both.

Change set
----------

The change set that reaches the specification's 6 dBm at tt with the trim budget set aside is the
ballast cut to 12.5 ohm per output instance with the detector mirror unchanged: 8.7 dBm at tt,
23.8 dB of gain, 19.2 mA from the supply (23.1 mW) and the same gain from either direction within
0.1 dB. Its slow_cold estimate is 2.5 dBm from below, so slow_cold also needs the detector x2, which
gives 9.3 dBm at tt and 4.6 dBm to 7.2 dBm at slow_cold but settles slowly enough to split the two
directions by 0.2 dB at tt. The devices are:

.. table:: Devices of the change set

   ====================== ============================= ===================================
   cell                   devices                       change
   ====================== ============================= ===================================
   pa60_output            XREP1 to XREP8, XREN1 to      rppd w = 2 um to 16 um, l = 0.5 um
                          XREN8                         (100 ohm to 12.5 ohm)
   pa60_adaptive_bias     XRR1, XRR2                    rppd w = 2 um to 16 um, l = 1.27 um
   pa60_trim_comparator   XRR1 to XRR16 (replica)       the same scaling, to keep the replica
                                                        matched to the arrays
   pa60_adaptive_bias     XMPM2, XMBC1 to XMBC5         for slow_cold, one more copy of each
   ====================== ============================= ===================================

Because the 12.5 ohm ballast breaks the trim budget (9.2% against 6%), this set is not a design
that can be signed off. It shows that the pair itself can deliver 9 dBm once its average current is
free to follow the swing, and that the limit lies in the ballast's envelope drop, not in the load,
the driver or vb_out at tt.

Detector biased near conduction
-------------------------------

The detector current was probed on the staircase at tt with a sense source in the detector
collectors. With the bias string of 20 emitters the detector idled at 0.26 uA a device, and its summed
current was only 12 uA at -22 dBm of drive and 57 uA at 6 dBm of output, against the 500 uA that
the reference carries. Its dead zone (the base swing needed before a degenerated device conducts)
was near 0.2 V, while the 9 fF coupling put about a fifth of the collector swing on the bases. The
cause of the early 1 dB point is therefore the detector's bias and coupling, and the 100 ohm ballast
is kept, because it sets both the trim matching and the open-loop figure that adaptive_gain compares
against.

.. table:: Detector trials on the staircase (ballast 100 ohm, tt unless noted)

   ==================================================== ========= ============= ==========================
   change                                               corner    OP1dB (dBm)   gain against drive
   ==================================================== ========= ============= ==========================
   none (bias string 20 emitters, 9 fF, 910 ohm)        tt        -2.75         falls from -22 dBm
   24 fF, 455 ohm, mirror x2                            tt        8.66          rises 1.0 dB, then falls
   37 fF, 455 ohm, mirror x2                            tt        8.55          rises 1.6 dB
   24 fF, 455 ohm                                       tt        0.39          dips 1 dB at -22 dBm
   24 fF, 455 ohm, mirror x2, bias string 2 emitters    tt        8.52          rises 2.1 dB
   24 fF, 455 ohm, mirror x2, bias string 1 emitter     tt        above 6.8     rises 2.4 dB
   bias string 1 emitter alone                          tt        1.53          falls from -22 dBm
   24 fF, 455 ohm, bias string 2 emitters               tt        8.39          within 0.35 dB to 7 dBm
   24 fF, 455 ohm, bias string 2 emitters               slow_cold -0.13         falls 1.8 dB by 6 dBm
   ==================================================== ========= ============= ==========================

The last two rows are the change taken into the cell: coupling capacitors of 4 um by 4 um (24 fF),
emitter degeneration halved to 455 ohm, and the bias string cut from two Nx = 10 devices to two
Nx = 1 devices, so that each detector device idles near 2 uA (19 uA in all, 4% of the reference
current, which the trim takes out). The slow_cold run used the untrimmed code 27 and therefore ran at
6.5 mA, the low cold current of the PTAT reference, which the reference's own temperature change
must fix.

With the compress bench at tt the change gives 8.30 dBm, 8.33 dBm from above, a difference of
0.03 dB between the two sweeps. The stability bench at the four corners gave a least K of 2.16
and a least mu of 1.061 (fast_cold, differential mode), both higher than before, since the
detector's input now damps the collectors. On the extracted core the core_gain figure at
slow_hot fell from 15.91 dB to 14.31 dB with the larger coupling capacitors.

Detector strength across corners
--------------------------------

The same detector does not suit every corner. With 455 ohm degeneration the drive bench at
fast_cold gave a gain 2.37 dB above the small-signal gain at 6 dBm out and a PAE of 9.76%, the
compress sweep at fast_cold stalled in the output pair's self-heating (timestep too small at
-12 dBm of drive, reltol 1e-4), and the adaptive bench gave closed-loop 1 dB points of only
1.65 dBm at slow_cold and 0.67 dBm at slow_hot (outside CI, cells with 36 base units). A staircase
at fast_cold with reltol 1e-3 showed the gain rising 1.4 dB by 5.5 dBm out with the output pair at
17 mA, so the stall is numerical, while the expansion is real.

Two weaker detectors were tried against the drive bench at fast_cold, each alone and with the
smaller bias-side centre-tap capacitor:

.. table:: Detector trials at fast_cold, drive bench, schematic

   =================================== ================ ========= ========
   detector                            gain at 6 dBm    AM-PM     PAE
   =================================== ================ ========= ========
   24 fF, 455 ohm                      +2.37 dB         4.4 deg   9.76%
   18 fF, 455 ohm                      +1.93 dB         6.5 deg   10.12%
   24 fF, 650 ohm                      +1.54 dB         2.1 deg   10.34%
   =================================== ================ ========= ========

The 650 ohm degeneration was taken into the cell, and the RF transients of the compress, drive and
adaptive benches now run at reltol 1e-3, as the envelope bench already did. The whole run on the
schematic then gave OP1dB of 7.71 dBm at tt, 0.50 dBm at slow_cold, 0.21 dBm at slow_hot and
9.93 dBm at fast_cold, and gain at 6 dBm out 0.44 dB below the small-signal gain at tt, 2.68 dB and
2.75 dB below at the slow corners and 1.54 dB above at fast_cold.

A detector of fixed strength lifts the current by an amount set by the swing, while the current
that the output pair needs at a given output power follows the process and the supply. The next
change is a detector bias that follows the trimmed reference current rather than the supply, and a
loop whose gain at the slow corners is raised without raising it at fast_cold.

The adaptive bench, run once at each corner outside CI on the cells of the CI run, gave the
following 1 dB points with the loop closed and open, each trimmed in its own mode at 27 C and 1.2 V.

.. table:: Adaptive bench at the four corners, schematic

   =========== ============== ============ ============
   corner      closed (dBm)   open (dBm)   gain (dB)
   =========== ============== ============ ============
   tt          7.71           -0.99        8.70
   slow_cold   0.50           -2.18        2.68
   slow_hot    0.21           -1.73        1.93
   fast_cold   9.93           -0.80        10.73
   =========== ============== ============ ============

The tt row is from the CI run. The loop adds less than the plan's 3 dB at both slow corners.

Detector strength against the corner
------------------------------------

The rows below come from a scratch staircase of the amplifier at each corner (one transient, the
first level held 0.7 ns and every other level 1 ns, gain from the last 24 periods of a level),
with the code that the trim search gives the unchanged cells (16 at tt, 25 at both slow corners, 7
at fast_cold). Each drop is read at the level nearest 6 dBm of output, so it is an estimate of the
drive bench's figure. A negative drop is gain above the small-signal gain.

The collector swing at a given output power is nearly the same at every corner, because the load is.
The swing that the output pair needs on its bases to deliver it is not. Near 6 dBm of output the
differential base swing is 0.11 V at fast_cold, 0.21 V at tt, 0.28 V at slow_cold and 0.36 V at
slow_hot, since the slow transistors have less gain at 60 GHz. The driver also loses 0.7 dB of gain
at fast_cold and about 1 dB at the other corners by that level. A detector on the collectors
therefore lifts the current by an amount set by the output power, while the pair needs a lift set by
its base swing, which is 2.5 times larger at slow_cold than at fast_cold.

The present detector makes this worse. With its collectors held at a fixed voltage (loop open), it
delivers 522 uA at 4.4 dBm of output at fast_cold, 315 uA at 4.5 dBm at slow_cold and 221 uA at
4.9 dBm at slow_hot, because its dead zone (a few thermal voltages at 2 uA of idle current) is a
larger share of the base swing at the slow and hot corners and its rppd degeneration is 22% larger
at the slow resistor corner. The short-channel mirror then loses more at 1.14 V. Its output device
sits at about 0.22 V against the 0.5 V to 0.66 V of its diode, and the ratio of the two currents
is 0.70 to 0.76 at slow_cold, 0.81 to 0.90 at tt and 0.93 to 0.95 at fast_cold. For the same output
power the reference thus receives about 1.9 times more detector current at fast_cold than at
slow_cold. The detector's own saturation is not a cause: holding its collectors at 0.52 V instead of
1.0 V at slow_cold changed its current by 2%.

.. table:: Detector trials on the staircase, schematic

   ================================================= ========= =============== ==============
   change                                            corner    output (dBm)    drop (dB)
   ================================================= ========= =============== ==============
   none                                              tt        6.83            0.47
   none                                              slow_cold 6.38            2.67
   none                                              slow_hot  6.12            2.69
   none                                              fast_cold 5.81            -1.68
   mirror output x2 (MPM2 and the bleed sinks)       slow_cold 6.38            0.61
   mirror output x2                                  tt        6.03            -1.59
   mirror output x0.5                                fast_cold 5.33            0.65
   mirror output x0.5                                fast_cold 7.05            0.94
   bias string current x2 (XRDET 111 um)             slow_cold 6.60            2.53
   mirror devices twice as wide                      slow_cold 6.46            2.61
   mirror devices twice as wide                      fast_cold 5.95            -1.78
   cascoded diode, shift PMOS 4 um, mirror 0.9,      slow_cold 6.74            0.38
   bias string current x3
   same                                              fast_cold 7.70            -3.66
   cascoded diode, shift PMOS 1 um, mirror 0.7,      slow_cold 6.43            2.60
   bias string current x2
   same                                              fast_cold 5.11            -1.24
   same with mirror 0.8                              slow_hot  6.25            2.56
   same with mirror 0.8                              fast_cold 5.88            -1.83
   ================================================= ========= =============== ==============

The cascoded diode puts a PMOS (60 um, 0.15 um) between the mirror diode's drain and the detector
collectors, with its gate one PMOS source-gate voltage below ib_output (a small PMOS diode from
ib_output into the first bleed sink), so that the diode's drain sits near ib_output and both mirror
devices see the same drain voltage. With the 4 um shift device the diode entered triode first at
high current, the mirror ratio rose above 1 and the lift grew steeply at every corner. The 1 um device
keeps the ratio near its nominal value, but the slow corners then gained nothing at equal fast_cold
strength.

Raising the detector's bias current shrinks its dead zone. On the loop-open readout four times the
bias string current raised the detector current by 51% at slow_hot and by 18% at fast_cold, while
halving the degeneration raised it by 76% and 85%. Biasing the detector from a copy of the trimmed
current instead of from vcc would make its idle current the same at every corner, but at slow_cold
twice the bias current moved the drop by only 0.14 dB, so this change alone does not close the gap.

From these runs the mirror gain that each corner tolerates, relative to the present cell, is at
least about 1.75 at slow_cold, between about 0.9 and 1.5 at tt and at most about 0.8 at fast_cold.
Measured as current delivered into the reference at equal output power, the slow corner needs
about 1.15 times the lift of fast_cold and now receives about 0.53 times. The changes tried in the
adaptive cell (matched mirror drain voltages, bias current, degeneration) shift this ratio by at
most about 1.4, so no sizing of the present detector reaches every corner. The remaining options
change more than this cell: a detector whose gain follows the output pair's gain, for example one
coupled to the pair's bases, which would depart from the specification's detector on the
differential output, and a driver current that does not fall at slow_cold (ib_driver comes from
the delta-Vbe cell alone).

Two of these trials were run on the real benches with the cells otherwise unchanged (schematic,
outside CI). The mirror output x2 gave on the compress bench at slow_cold 6.64 dBm from below and
6.90 dBm from above, so the 1 dB point is met there but the two sweeps differ by 0.26 dB, more than
the 0.1 dB allowed, which shows the loop close to bistable even at the corner of lowest loop gain.
The mirror output x0.5 gave on the drive bench at fast_cold a gain 0.88 dB below the small-signal
gain at 6.0 dBm, an AM-PM of -1.2 degrees and a PAE of 11.2%. A mirror output of 0.75 (MPM2 45 um, MBC4 left out) gave
-0.50 dB at fast_cold on the drive bench (gain above the small-signal gain, PAE 10.8%) but only
4.90 dBm from below and 5.30 dBm from above at tt on the compress bench, so tt tolerates less
weakening than the staircase suggested. The ends of the range thus need mirror gains more than
twice apart, while tt sits near the present value, and no single sizing gives all three.

Smaller output neutralization
-----------------------------

Cutting the output pair's neutralization capacitors from 4.5 um to 4.1 um a side, a change made
for stability (stability design notes), also moved the 1 dB point at the slow corners. The compress
testbench on the schematic (``signoff sim signoff/pa60.toml compress``) gave:

.. table:: Compress bench, neutralization 4.1 um, schematic

   =========== ============= ============= ================== =============
   corner      OP1dB (dBm)   before (dBm)  up against down    driver drop
   =========== ============= ============= ================== =============
   tt          7.66          7.71          -0.17 dB           1.18 dB
   slow_cold   2.56          0.50          -0.33 dB           0.06 dB
   slow_hot    2.16          0.21          0.04 dB            0.09 dB
   fast_cold   9.39          9.93          0.00 dB            4.56 dB
   =========== ============= ============= ================== =============

The slow corners gained about 2 dB and still miss 6 dBm. At fast_cold the driver's own gain has
fallen 4.6 dB at the amplifier's 1 dB point, so there the driver, not the output pair, sets the
figure.

On the extracted core
---------------------

With every bench on the extracted core, the compress bench at tt gave an OP1dB of -0.95 dBm with
the 4.5 um neutralization and 1.10 dBm with 4.1 um, against 7.66 dBm on the schematic. The
loop-open 1 dB point hardly moved (-0.99 dBm on the schematic, -1.35 dBm extracted), so the loss is
in the adaptive loop. The envelope bench read a loop gain of 0.057 at tt, against 0.27 on the
schematic.

A staircase of 60 GHz levels at tt (one transient, 1.2 ns a level, reltol 1e-3, code 16), run on the
two netlists that the compress bench simulated, shows where the lift goes:

.. table:: Staircase at tt, 4.1 um neutralization

   ================================== ================ ================
   figure at -16 dBm of drive         schematic        extracted
   ================================== ================ ================
   output power                       5.1 dBm          3.5 dBm
   collector swing, fundamental       566 mV           482 mV
   detector base swing, fundamental   383 mV           181 mV
   mirror gate, shift from idle       -98 mV           -13 mV
   vb_out, rise from idle             45 mV            3 mV
   output pair current                15.8 mA          11.6 mA
   ================================== ================ ================

The extracted detector base nets (xadaptive_bp, xadaptive_bn) carry 28 fF of routing capacitance,
18 fF of it to vss, against the 24 fF coupling capacitor. The coupled swing is therefore halved,
and through the detector's dead zone the rectified current falls far more than that. The extracted
collectors and bases also carry 10 fF to 16 fF more than the schematic's estimates, so the ac
response of the amplifier peaks at 54.5 GHz instead of 59 GHz.

.. table:: Attempts on the extracted core, compress bench at tt

   ========================================================== ==============
   change (each on the 4.1 um neutralization)                 OP1dB (dBm)
   ========================================================== ==============
   none                                                       1.10
   coupling capacitors 6 um (54 fF)                           0.44
   coupling capacitors 7.5 um (84 fF)                         0.05
   coupling 6 um, detector degeneration 455 ohm               0.98
   coupling 7.5 um, output balun primary 138 pH               0.45
   coils retuned (input 0.9, interstage 0.8, output 0.85)     1.15
   coupling 6 um with the same retuned coils                  1.13
   ========================================================== ==============

A larger coupling capacitor restores the division (base swing 275 mV against 411 mV on the
collectors with 7.5 um), but it loads the collectors, so the gain at -40 dBm fell from 21.3 dB
to 19.7 dB and the collector swing fell with it. The retuned coils moved the response's peak back
to about 59 GHz without moving the 1 dB point. None of these changes was taken. The next change is
in the layout: the coupling capacitors placed beside the detector, so that the long line runs on
the collector side, where the output balun absorbs its capacitance, and the coils retuned to the
extracted capacitance.

Neutralization lines on the extracted core
------------------------------------------

The extraction does not see the inductance of the crossed lines that feed the four neutralization
capacitors. The lines_rf bench of the records configuration adds them to a copy of the extracted
netlist with the drawn lengths and the insertion of the line_sweep bench (stability design notes),
scaled by its ``--scale`` argument, where 0 leaves the netlist as extracted. It then runs the trim
search, the ac sweep of the ac testbench and the compression search of the compress testbench on
that copy. The gain peak is the largest transducer gain from 40 GHz to 80 GHz, refined by a parabola
through its neighbours, and the bench fails if the largest gain lies on either end of that band.

The two cases were run outside CI on the code of 5e63aee with this bench added, with pa60_core extracted by signoff from
``build/layout/pa60_core.gds`` and pa60_trim_comparator from its schematic::

   signoff sim records/pa60_records.toml lines_rf_none --corner slow_cold,tt -j 2
   signoff sim records/pa60_records.toml lines_rf_drawn --corner slow_cold,tt -j 2

Every run completed, with trim codes 16 at tt and 25 at slow_cold in both cases. Each corner took
about 4 minutes of simulation CPU. The figures below come from the extracted layout.

.. table:: Extracted core with and without the drawn lines

   ========= ============ ============== ================== ============= =============
   corner    lines        gain at 60 GHz peak               OP1dB below   OP1dB above
   ========= ============ ============== ================== ============= =============
   tt        none         21.77 dB       22.87 dB, 54.6 GHz 1.07 dBm      1.07 dBm
   tt        drawn        22.89 dB       23.14 dB, 57.5 GHz -0.03 dBm     0.01 dBm
   slow_cold none         18.97 dB       20.36 dB, 53.7 GHz -1.11 dBm     -1.10 dBm
   slow_cold drawn        20.46 dB       20.95 dB, 56.6 GHz -2.11 dBm     -2.11 dBm
   ========= ============ ============== ================== ============= =============

The lines move the gain peak up by about 2.9 GHz at both corners, which brings it closer to 60 GHz
but does not reach it. The gain at 60 GHz rises by 1.1 dB at tt and by 1.5 dB at slow_cold, and it
then lies within 0.5 dB of the peak. The output 1 dB point falls by 1.1 dB at tt and by 1.0 dB at
slow_cold, so the input 1 dB point falls by 2.2 dB (-19.67 dBm to -21.89 dBm) and by 2.5 dB
(-19.05 dBm to -21.54 dBm). The sweeps from below and from above agree within 0.05 dB in every
case.

The stability sweep reads the differential K and mu below 1 with the drawn lines at both corners,
but no oscillation was seen in the compress transients, which are terminated in 50 ohm at both
ports. In the last trial from above of one of these runs, the output over its last 1 ns carries no
tone away from the harmonics of 60 GHz stronger than -84 dBc. That reading was taken once, by hand,
from the waveform, is not part of the bench, and was not repeated for the other runs.

Output array candidates
-----------------------

The output stage saturated too close to 6 dBm because each unit's 100 ohm ballast carries the
class-AB average current: on the extracted core at slow_cold an output emitter rose from 56 mV idle
to 149 mV at saturation while the collectors fell to 0.29 V. The load stays at 185 ohm to 205 ohm
differential, so the headroom comes from the ballast's idle drop. Three candidates were run on the
schematic, each with the driver as it was then, at the code the trim search found (25 or 26 at the
slow corners), with the adaptive loop closed:

- C0, the arrays as drawn: 8 units of Nx = 2 a side, 100 ohm each (50 mV idle), a replica of 16 units
  of Nx = 1 at 200 ohm and trim_ref 4.04 mA.
- C1: 16 units of Nx = 1 a side, each with its own 100 ohm ballast (25 mV idle) and bypass, so the
  emitter area and density are unchanged; a replica of 32 such units (trim_ref 8.08 mA), a
  base-current sampler of two units with a 16 to 1 mirror, and the reference npn's two units at
  100 ohm.
- C2: as C1 with 150 ohm ballasts (37 mV idle).

The drive bench first failed on the schematic, because it looked for the output emitters under the
flat names of the extracted core, while the schematic keeps them one level down in the output
pair's own subcircuit. It now finds them there too, with a unit test, and its figures on the
extracted core did not move.

The first cut of the candidate also left the system bench forcing 4.04 mA into trim_ref, half of
what the 32-unit replica needs, so the whole-circuit run would have trimmed the output pair to
about half its current. The candidate forces 8.08 mA there, as the trim search does.

The trim's worst of 60 is computed from the error table of the trim budget (pa60 architecture, Bias
trim and its error budget) with s = (Vt + I re)/(Vt + I R + I re), re = 28.5 ohm for one Nx = 1
instance from the kit's model card, 2.5 sigma of the random terms, 1.1% of quantization, 0.25 LSB of
DNL and 0.5% systematic.

.. table:: Output array candidates on the schematic (single runs of 047706a with each patch)

   ============================================= ======== ======== ======== ============
   figure                                        C0       C1       C2       budget
   ============================================= ======== ======== ======== ============
   saturated output at slow_cold, dBm            8.72     8.46     8.25     at least 8.7
   OP1dB at slow_cold, dBm                       0.82     4.71     2.22
   lowest Vce at 6 dBm out, slow_cold, V         0.330    0.390    0.360    at least 0.35
   gain drop at 6 dBm out, slow_hot, dB          2.59     1.39     2.04
   PAE at 6 dBm out, slow_hot, %                 10.96    11.06    10.98    at least 10
   supply at 6 dBm out, slow_hot, mA             30.31    30.35    30.33    at most 33
   small-signal gain at slow_hot, dB             15.69    15.58    15.61    at least 12
   sensitivity to area s                         0.397    0.569    0.468
   trim worst of 60 (error table), %             5.80     5.84     5.24     at most 6
   trimmed error over 20 samples at tt, %                 -4.0     -3.3     -6 to 6
                                                          to 2.7   to 2.4
   ============================================= ======== ======== ======== ============

The saturated output is the compress bench's trial 20 dB above the 1 dB point. C1 moves that point
up by 4 dB, so its trial lies at +6.4 dBm of input, where the output already falls (0.72 dB over
the last 3 dB of drive). At the same -6 dBm of input C1 gives 8.67 dBm against 8.04 dBm for C0, so
the row reads C1 low rather than C1 saturating lower. C1 was chosen: it alone holds the lowest
collector-emitter voltage with margin, it halves the gain drop at 6 dBm out, and its trim error stays
at today's 5.8%. C2 trims better (5.2%) but leaves 10 mV of headroom.

C1 was then drawn together with a driver candidate: ib_driver from 1.3 times the trimmed DAC current
plus a delta-Vbe share (8.3 mA to 9.5 mA of driver current at the four corners on the schematic,
where its own drop at 6 dBm out was -0.11 dB at slow_cold and 0.18 dB at fast_cold against 0.01 dB
and 0.78 dB before), a 3.5 to 1 interstage and 113 ohm across the driver bases. Sixteen units
a side widen the output row from about 260 um to 466 um, which raised the extracted capacitance of
each output collector from 25 fF to 43 fF and of each output base from 21 fF to 34 fF. With the
coils of the schematic the candidate peaked at 54.5 GHz at tt, like the drawn core (54.5 GHz in the CI run), but
with 1.6 dB less gain at 60 GHz. The interstage and output coils were therefore scaled by 0.8, which
put the peak at 58.5 GHz (ac bench at tt, extracted; both scaled by 0.85 gave 57.5 GHz, and the
output coils alone by 0.85 gave 54.8 GHz). Single runs on the extracted core:

.. table:: Output arrays C1 with the new driver on the extracted core (single runs; bypass capacitor side and coils)

   =========================================== ======== ========= ======== ============ =============
   figure                                      as drawn 24.2 um,  24.2 um, 14.2 um,     budget
                                               (CI run  coils of  coils    coils
                                               4074c17) schematic x 0.8    x 0.8
   =========================================== ======== ========= ======== ============ =============
   saturated output at slow_cold, dBm          8.24     8.25      8.51     8.47         at least 8.7
   OP1dB at slow_cold, dBm                     -1.11    -1.39     0.36     0.27
   lowest Vce at 6 dBm out, slow_cold, V       0.313    0.347     0.381    0.378        at least 0.35
   driver's own gain drop at 6 dBm out, tt, dB -0.29              0.01                  at most 0.3
   the same at slow_cold, dB                   0.07     0.11      0.04     0.03         at most 0.3
   the same at slow_hot, dB                    0.37     0.28      0.25     0.24         at most 0.3
   the same at fast_cold, dB                   -0.79    -0.08     -0.08                 at most 0.3
   gain drop at 6 dBm out, slow_hot, dB        3.59     2.19      1.95     1.98
   PAE at 6 dBm out, slow_hot, %               10.84    10.18     11.28    11.30        at least 10
   supply at 6 dBm out, slow_hot, mA           30.0     31.4      29.1     29.1         at most 33
   small-signal gain at slow_hot, dB           15.29    12.99     14.44    14.53        13.5
   gain at 60 GHz at tt, dB                    21.77    20.14     21.39    21.57
   gain peak at tt, GHz                        54.5     54.5      58.5     58.2
   loop gain at fast_cold                      0.33               none     0.35 to 0.40 at most 0.8
   model less transistor OP1dB, fast_cold, dB  -0.31              -1.07    -1.44        -1 to 1
   =========================================== ======== ========= ======== ============ =============

The scaled coils meet every budget of the headroom except the saturated output, 8.51 dBm at
slow_cold with the 24.2 um capacitors and 8.47 dBm with the 14.2 um ones. Its trial lies at +1.9 dBm
of input, where the output has fallen 0.34 dB over the last 3 dB of drive, and the approach window
3 dB below it read 8.85 dBm before the bias had settled, so the peak lies above the row's reading.
The row stays missed as printed.

The first drawing used 24.2 um bypass capacitors, as wide as two units (layout notes). With them the
closed-loop responses of the reference emitters at fast_cold left an rms residual of 5.1% to 5.6% of
their amplitude at three of the four drives, against the 5% that a first-order fit allows, so
bias_loop_gain printed nothing there. With 14.2 um capacitors (0.3 pF, the old capacitance per
emitter) spaced under their units the fits pass (3.6% to 4.9%) and the loop gain reads 0.35 to 0.40,
with settling of 0.71 ns. That drawing is the records candidate (``make candidate_arrays``).

The candidate also moved the specification's rows (24.2 um capacitors, scaled coils). At 6 dBm out the
gain drop fell to 1.43 dB at tt, 2.30 dB at slow_cold, 1.95 dB at slow_hot and 1.03 dB at fast_cold
(from 2.59, 3.79, 3.59 and 1.88), AM-PM at slow_cold to 4.77 degrees (from 6.69, so that row is
met), OP1dB at slow_cold to 0.36 dBm and the transistors' OP1dB at fast_cold to 5.77 dBm (model
bench). K and mu held at every corner (differential K at least 2.67, common-mode K at least 1.51, mu
at least 1.057), and the detector current, start-up, quiet, system (14.60 dB at slow_hot) and drift
benches met their rows. One row that the drawn core meets would fail with it and the DAC's range no
longer covers the spread, so the candidate is kept in the records and not drawn into the product:

- The model's OP1dB lies 1.07 dB (24.2 um) and 1.44 dB (14.2 um) under the transistors' at fast_cold,
  against 1 dB. The transistors' gain falls only 0.1 dB per dB of drive around their 1 dB point
  there, so the output pair fit's 0.25 dB of error between the closed and open staircases moves the
  point by about 1 dB. Refits of the 24.2 um run with a smoothness bound of 30, an eighth-order lift
  and a gain slope tied to the knee's did not bring it inside (-1.07, -1.04, and worse).
- The untrimmed spread widens (-22.3% to -7.2% at slow_cold and 7.5% to 27.3% at fast_cold over
  20 samples), so one slow_cold sample ended at code 31 with trim_range high, although every sample
  trimmed within -2.5% to +2.6%.

``make trim60`` on a copy with the candidate applied (its table is kept as the candidate's 60-sample
trim record in records/candidates/) ended every sample within -3.8% to +4.2% of the target, but on
codes 11 to 22 at tt, 21 to 31 at slow_cold and 3 to 13 at fast_cold: five slow_cold samples lie
above code 29 and three of them end with trim_range high. The range needs about one code more and
a base current about two steps higher, which is the larger step of the dac_range row.

The adaptive loop's redesign and a pair model that follows the bias separately in the closed and
open staircases come before these arrays can be drawn into the product. Over two samples at
fast_cold envelope_samples read a loop gain of 0.19 to 0.30 and settling of 0.68 ns to 0.70 ns.
