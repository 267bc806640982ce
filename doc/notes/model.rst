Envelope model design notes
===========================

The envelope model (``model/pa60_model.sv``) is a real-number SystemVerilog model of the amplifier
that gives AM-AM, AM-PM, supply current and PAE against drive, trim code and loop mode. It runs in
Icarus (``iverilog -g2012``). The model bench (``benches/model.py``) characterizes the transistors
at the corner, fits the model's parameters, runs the model and compares its 1 dB point with the
transistors' at the same corner. No fitted value is kept in the repository.

Model
-----

The model is quasi-static. Each module evaluates its equation on the complex envelope, and the
adaptive bias closes the loop by updating the bias shift once a clock from the last amplitudes.
Every amplitude is a peak voltage: the incident wave at rf_in into 50 ohm (a_in), the driver's
differential collector swing (a_d) and rf_out into 50 ohm (a_out). The bias shift dv is the
departure of vb_out from its idle value at the trimmed code.

.. table:: Modules and their equations

   ===================== ==================================================================================
   module                equation
   ===================== ==================================================================================
   pa60_driver           a_d = rapp(a_in; g1 exp(kd dv), a_sat1, p1) (1 + e u / (1 + u)), u = (a_in / a_e)^2
   pa60_output_pair      a_k = g2 a_d / (1 + (g2 a_d / a_knee)^(2 p2))^(q / (2 p2)), a_out = rapp(a_k; 1, a_sat2, h)
   pa60_adaptive_bias    dv = dv_dac + sag(a_d) + adaptive_en lift(a_out)
   pa60_bias_dac         dv_dac, pair and other idle currents as quadratics in the code offset from trim
   pa60_supply           i = i_rest + i_d0 + even(a_d) + i_p0 + even(a_out)
   ===================== ==================================================================================

Here rapp(a; g, a_sat, p) = g a / (1 + (g a / a_sat)^(2p))^(1/(2p)). In the output pair the gain
and the knee grow as exp(k dv). Past the knee the pair is current-limited and its gain falls as
a_d^-q, and the limiter then clips the collector swing. The phase of each stage is a constant, an
even polynomial in the stage's drive and a term linear in dv. sag, lift and even() are even
polynomials in an amplitude normalized to the largest one characterized, and they hold their last
value beyond it. PAE is (Pout - Pin) / Pdc with Pdc = vdd i.

The driver's gain depends on dv because the output pair loads the interstage. The sag is the
output pair's rectified base current drawn through vb_out, and the lift is the detector's current.
With the loop opened the model keeps the trimmed idle bias and drops the lift, so the model's
adaptive gain compares the two modes at the same quiescent current.

Characterization and fit
------------------------

The bench trims at 27 C and 1.2 V and then runs at the corner:

.. table:: Transistor runs of the model bench

   ======================== ===================================================================================
   run                      content
   ======================== ===================================================================================
   closed-loop staircase    -40 dBm for 0.45 ns, then -30 to -5 dBm in 9 levels of 1 ns, trapezoidal at 0.25 ps
   loop-open staircase      the same levels at 0.45 ns each
   bias dac                 trim code -8, -4, 0, +4 and +8, 500 ns a code with no RF (the trim bench's phases)
   transistor 1 dB point    trials from 3 dB below as in the compress bench, bracketed 0.5 dB either side
                            of the model's input 1 dB point, from below only
   ======================== ===================================================================================

Every level is read over its last 12 periods: the fundamentals of the source, the driver
collectors and rf_out, and the means of vb_out and of the supply, output pair and driver currents.
The staircases step at 0.25 ps, because at 1 ps the gain near compression reads low enough to move
OP1dB by 0.4 dB at tt, and the model's 1 dB point rests on these gains. The closed-loop levels are
held 1 ns because the adaptive bias settles with a time constant near 0.6 ns.

Each stage's AM-AM is fitted in dB by Levenberg-Marquardt from a grid of starts, with both
staircases pooled. The knee's bias slope is not fitted, because each staircase shifts the bias
together with the drive and leaves it undetermined. It is set to the slope of the log of the
output pair's idle current against vb_out over the bias dac's codes, so the knee follows the
quiescent current. The sag is fitted on the loop-open staircase against a_d, and the lift on the
closed-loop staircase after the sag is taken out. Phases and currents are linear least squares.

Figures
-------

The bench prints four figures. op1db_error_db is the model's OP1dB less the transistors', both at
the trimmed code with the loop closed. psat_dbm is the largest output of the model's sweep to
6 dBm of drive. oip3_dbm comes from two equal tones at the model's input 1 dB point less 15 dB each,
from the worse of the two third-order products. adaptive_gain_db is the model's OP1dB with the loop
less its OP1dB with the loop opened.

The run folder holds the model's curves (``model_curves.txt``: the trimmed code, trim -4, trim +4
and the loop opened), the transistor staircases (``transistor_staircases.txt``), the fitted
package (``pa60_fit.sv``) and the model's own tables.

.. table:: Model bench on the extracted core

   =========== ============ ============= ============ ============= ============= ============
   corner      OP1dB model  OP1dB         error (dB)   Psat (dBm)    OIP3 (dBm)    adaptive
               (dBm)        transistors                                            gain (dB)
   =========== ============ ============= ============ ============= ============= ============
   tt          0.833        1.064         -0.231       9.40          11.81         0.230
   slow_cold   -1.236       -1.117        -0.119       7.75          10.71         0.086
   fast_cold   2.457        2.775         -0.318       10.58         9.17          0.540
   =========== ============ ============= ============ ============= ============= ============

The tt row is from /tmp/runs/model/r5_tt, which repeated /tmp/runs/model/r2_tt to every digit,
slow_cold from /tmp/runs/model/r4_slow_cold and fast_cold from /tmp/runs/model/r3_fast_cold. Each
run took 400 s to 440 s of CPU from ``/usr/bin/time`` (402 s at tt, 401 s at slow_cold and 440 s at
fast_cold), within the 10 minutes allowed. slow_hot was not run.

At 6 dBm of output the model at tt (r5_tt) gives a gain drop of 2.47 dB, an AM-PM of 4.52 degrees
from -20 dBm of drive and a PAE of 12.3%, against 2.59 dB, 4.37 degrees and 12.2% from the drive
bench.

Limits of the model
-------------------

The model reads OP1dB 0.1 dB to 0.3 dB low at the three corners run. Its gain lies within 0.12 dB
of the closed-loop staircase at tt and slow_cold. At fast_cold the driver's gain rises by 1.3 dB
before it compresses, the fitted expansion stops at its bound, and the stages fit to 0.15 dB rms
with the pair's phase to 4.4 degrees rms. The gain at -17 dBm of drive is 0.37 dB low there.

Psat is extrapolated past the top staircase level (-5 dBm of drive), where the transistors gave
8.98 dBm at tt, 7.71 dBm at slow_cold and 10.55 dBm at fast_cold. OIP3 depends on the tone level, because the compression is not cubic. In the two-tone table of
r5_tt it reads 9.1 dBm with tones of -45 dBm, 11.5 dBm at -40 dBm, 11.8 dBm at -35 dBm (the
figure) and 10.2 dBm at -30 dBm.

The trims of other codes follow the bias dac's vb_out and the fitted bias slopes, which no RF run at
another code checks. The loop-open staircase runs at the trimmed code, so its idle current is 2.7%
lower than with the loop closed at tt, and the model's loop-open gain reads up to 0.16 dB above that
staircase. The model has no time constant, so it does not give the loop's settling.
