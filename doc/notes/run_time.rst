Bench run time design notes
===========================

The sign-off configuration of the amplifier must run within 160 CPU minutes and 30 minutes of wall
time on 8 cores, so that a 2-core machine still finishes inside CI's two hours. The clean-clone CI
run of 6f9f393 spent 477 CPU minutes on it. Every bench was fitted to what its figures need, with no
corner, sample, drive level, row or fault removed. The budget and the measured cost of each bench
are in the README. This note records how each window and step was chosen and which figures moved.

Integration of the RF transients
--------------------------------

The RF benches used to step a PWL carrier at 16 points a period with gear integration at a 0.5 ps
print step. Every PWL point is a breakpoint, after which ngspice restarts at first order with a
tenth of the step, so most of the run went into restarts. The carrier is now a B source that
multiplies a PWL envelope by a sine, and the solver is KLU, which gave the same figures to five
digits as the default solver for about 20% less CPU.

With a smooth source the step is set by the print step alone, and the integration error shows. The
compress bench was run at tt on the extracted core with only the method and step changed (variants
of commit 0c5b902, code 16 in every run):

.. table:: Compress bench at tt against integration method and step

   ======================== ============= ============ ================== ========
   carrier, method, step    small-signal  OP1dB, dBm   up less down, dB   CPU, s
                            gain, dB
   ======================== ============= ============ ================== ========
   PWL, gear, 0.5 ps (old)  21.54         1.10         -0.004             407
   B source, gear, 0.5 ps   21.32         0.65         -0.036             210
   B source, trap, 1 ps     21.48         0.67         -0.036             116
   B source, trap, 0.5 ps   21.69         0.84         -0.037             213
   B source, trap, 0.25 ps  21.74         1.07         -0.015             274
   ======================== ============= ============ ================== ========

The ac bench gives 21.77 dB at 60 GHz at tt from the small-signal analysis, which has no
integration error. Gear damps the tanks, and trapezoidal integration converges on the ac figure as
the step shrinks. Near the 1 dB point the gain falls only about 0.18 dB per dB of drive, so an error
of a few hundredths of a dB in gain moves OP1dB by tenths. The old figure lay close to the converged
one only because the restarts after each PWL point shortened its steps.

The benches whose figures are compression, gain at a drive or phase (compress, adaptive, drive) step
at 0.25 ps with trapezoidal integration. The envelope benches judge time constants and 10% settling,
which a gain error of 0.3 dB barely moves, and step at 1 ps. The drive bench's run at 1.26 V solves
only for the peak collector-emitter voltage, with the small-signal level left out, and steps at
1 ps, which reads the swing about 3% low.

The 1 dB point is interpolated between the trials on either side of 1 dB, because the search stops
within 0.1 dB of gain drop, which is up to 0.5 dB of output power on this flat curve. The up/down
row then judges the bias loop, not the search tolerance.

Trim search
-----------

The tester clock stays at 100 ns. Switching the DAC's MSB leaves a tail of about 30 ns on its
current, so the trial of code 8 after code 16 took up to 180 ns to decide at fast_cold, against the
200 ns that the logic allows. With 90 ns and 80 ns clocks a fast_cold sample ended at code 7 instead
of 8. The time went instead into the tester pins and the waits. The clock, reset and start pins
keep their 50 ohm source but carry no 50 fF pin capacitor, whose 2.5 ps pole restarted the step
at picoseconds after every edge. Reset and start come earlier, the stop time follows trim_done by
the 350 ns that the output current needs, the largest step is 10 ns and each quiescent phase is
500 ns with a 100 ns average. Over 4 samples and the nominal run of tt, slow_cold and fast_cold
every code and every figure matched the old settings (largest change 7e-4 in untrimmed_error_pct),
and a trim run fell from about 43 s to about 21 s of CPU. The system bench keeps its clock and
starts its RF window at 3.06 us, 146 ns after trim_done as before.

Quiet bench
-----------

The kicks come at 500 ns instead of 1.5 us. vb_out and the supply current ring at about 12 MHz after
the supply ramp and are within 10 uV and 1e-5 of their final values by 432 ns and 521 ns at tt. The
bias settles in 1 ns steps, and from the first kick an isolated 1 fF capacitor on a 200 GHz source
holds the step near 0.6 ps. The window is 504 ns to 506.5 ns, the shortest in which a 1 GHz tone is
resolved. The deck is integrated trapezoidally, because gear at this step damped a growing 120 GHz
mode in a test circuit by about 100 dB per ns. The old deck held 10 ps steps over its whole 1.5 us
and could not represent a tone above 50 GHz in its window.

Both quiet figures read about 18 dB higher (tt: -226 dBm and -105 dBV against -244 dBm and
-123 dBV). The old data read over the new 2.5 ns window gives the same figures, so the move comes
from the window alone. Every node's largest tone sits in the lowest bin, the remainder of the
centre taps' slow recovery after the kicks.

Mode pins
---------

The code pins and trim_en of every plain deck now come through 200 ohm and adaptive_en through
1 kohm, as in the command benches. The common-mode K minimum moved from 6.79 to 6.76 at tt and from
2.72 to 2.70 at fast_cold (both near 26 GHz), and no other stability, start-up or DAC figure moved.

Searches for the 1 dB point and the 6 dBm drive
-----------------------------------------------

Each trial of these searches is its own 1.4 ns transient at 0.25 ps, about 35 s of cpu with its
operating point, so the number of trials sets most of their cost.

- compress and adaptive: from above, the bracket is now centred on the requested level of the point
  found from below and is 0.3 dB wide either side, instead of 1 dB. Both its ends then usually lie
  within the 0.1 dB tolerance of compression, and the point is interpolated between them with no
  third trial. From below the bracket stays 1 dB either side of the sweep's estimate, and a step
  follows it even when an end lies within the tolerance, because interpolation across those 2 dB
  read the point 0.03 dB low at fast_cold (2.749 against 2.777 dBm). compress at fast_cold, before
  and after (CI run of 9bf1ccd, then a single run): OP1dB 2.777 and 2.777 dBm, from above 2.900 and
  2.904, up less down -0.128 and -0.127 dB, in five trials instead of six.
- model: the transistors' 1 dB point is bracketed 0.5 dB either side of the model's prediction
  instead of 1 dB, and may end on a bracket end within the tolerance. At fast_cold it took two
  trials instead of three, and the agreement read -0.307 dB against -0.318 in the CI run of 9bf1ccd.
  At tt the transistors' point read 1.041 dBm, interpolated across the 1 dB bracket, against 1.064.
- drive: the first secant step takes the chord from the -20 dBm reference instead of a slope of 1,
  and once a trial lies within 0.15 dB of 6 dBm out, the figures are read at 6 dBm on the line
  through the two trials nearest to it (one trial within 0.05 dB still stands alone). At
  slow_cold, with three trials and then two (single runs): gain drop 3.7946 and 3.7945 dB, AM-PM
  6.662 and 6.691 degrees, PAE 12.752 and 12.744%, peak collector-emitter voltage 1.5854 and
  1.5849 V, and at 1.26 V 1.7148 and 1.7143 V. The AM-PM moves most, 0.03 degrees, by the
  curvature of the phase over the 2 dB between the two trials.

Figures added for the redesign
------------------------------

- compress: one more trial, 20 dB above the 1 dB point from below, reads the transistors' saturated
  output. It is a 1.3 ns transient at 0.25 ps like the search's trials, 96 s of cpu at slow_cold on a
  loaded machine, about a sixth of the bench.
- drive: the lowest collector-emitter voltage, the driver's own gain drop, the supply current and
  the largest non-harmonic tone come from the trials that the search already runs. The trials save
  all 16 output emitters and the driver's collectors, which adds columns to the trace but no solver
  work.
- envelope: the staircase that finds each corner's top drive is a 2.5 ns closed-loop transient at
  1 ps, 54 s to 81 s of cpu at the loads of its trial runs, about a tenth of the bench. The drives
  and the closed- and open-loop transients are otherwise as before (19.03 ns and 15.63 ns).
  envelope_samples keeps its fixed drives and has no staircase.

Tried and not adopted
---------------------

- A larger largest step for the envelope benches. At 1.25 ps instead of 1 ps a 4 ns closed-loop
  envelope run took 3,742 steps with 360 rejected, against 4,033 with none, and 4.5% fewer Newton
  iterations: the step that the truncation error allows is already near 1 ps, so the figures would
  lose accuracy for almost no cpu. At 1.5 ps a whole closed-loop run cost as much as at 1 ps.
- The operating point. With KLU the direct Newton solve fails on this circuit and ngspice falls
  back to dynamic gmin stepping, 1,300 to 2,600 iterations and 2 s to 4 s a run. A gmin factor of
  100 instead of 10 cut that to about 180 iterations on the envelope deck, with every node within
  2 uV of the default's solution, but doubled it on a compress trial (2,648 against 1,354), so it
  is not set. `.nodeset` from a stored operating point is refused in KLU mode, and the default
  sparse solver, which finds the point in about 200 iterations, doubles the transient's cost.
- Shorter closed-loop holds in the model's staircase. Holding -30 and -26 dBm for 0.45 ns instead
  of 1 ns saved about 1.1 ns of 10.45 ns. At tt the loop moves vb_out there by under 1 mV and the
  figures hardly moved, but at fast_cold vb_out at -26 dBm stood 1.1 mV short of its settled value
  and the agreement moved from -0.31 dB to -0.41 dB and OIP3 from 9.17 dBm to 8.99 dBm (CI run of
  81c3fb1), so the holds are back at 1 ns. A single model run at fast_cold after that (benches as in
  a7873b3, extracted core) gave agreement -0.307 dB, Psat 10.58 dBm and OIP3 9.17 dBm.
- Shorter fits in the envelope benches. The injected steps take 18.2 ns of the 26.1 ns that each
  envelope_samples run simulates, so fits of 1.5 ns would have cut that bench by about a third. The
  traces of one envelope run at tt and two envelope_samples runs at fast_cold (single runs of
  4074c17, extracted core) were fitted again over shorter windows. With both fits shortened the
  largest loop gain fell from 0.228 to 0.142 at tt and from 0.192 to 0.150 at fast_cold at 2 ns, and
  to 0.097 and 0.124 at 1.5 ns: the closed response carries a slow part that only the 3 ns window
  sees, so a shorter window reads the loop as weaker and the row would fail later. With only the
  open-loop fit shortened to 1.5 ns (its time constant is 0.20 ns to 0.24 ns) the largest loop gain
  moved by -0.016 at tt and +0.015 at fast_cold, and by up to +0.035 at the lowest drive, which is
  not a bias in one direction, so both fits stay at 3 ns.
- Looser tolerances: reltol 2e-3 and 5e-3, abstol 1e-10 and vntol 1e-5 changed the Newton
  iterations of the envelope deck by under 5%; PSP evaluation of the 289 MOSFETs takes about 60% of
  each iteration.

The cpu of one run moves by up to a third between runs of the same deck on this machine, at the same
load, so the savings above are stated as trials and iterations, which do not move.
