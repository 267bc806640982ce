# pa60

pa60 is a 60 GHz power amplifier hard macro on IHP SG13G2 for a 1.2 V supply. A single-ended 50 Ω input is split by a lumped balun and amplified by an npn13G2 common-emitter driver, which feeds a capacitively neutralized pseudo-differential npn13G2 output pair through a lumped transformer. A lumped output balun delivers the power to a single-ended 50 Ω load. The output pair's base bias comes from a trimmed 5-bit current DAC and is raised with the output swing by a class-B detector pair (adaptive bias). A replica of the output pair and a current comparator let a successive-approximation search in SystemVerilog trim the quiescent current at test, inside the same ngspice run.

The main figure is an output 1 dB compression point of at least 6 dBm after extraction at the worst corner.

```
            vcc              vcc                    vcc
             |                |                      |
rf_in -> [input balun] -> [driver] -> [interstage] -> [output pair] -> [output balun] -> rf_out
             | ct              ^            | ct          |   ^
             +-- driver bias --+            +-- vb_out <--+---+-- [adaptive bias] <-- detector senses collectors
                     ^                              ^
                     +---- ib_driver --[bias DAC]-- ib_output
                                          ^ code[4:0]
   trim_ref -> [trim comparator: replica on vb_out] -> trim_high -> [trim logic] -> code[4:0], trim_done
```

## Results

Every bench of the amplifier's configuration simulates the drawn core `pa60_core` from its extracted layout (capacitance only), with the trim comparator and the top level's coils as netlists. Every figure below comes from the clean-clone CI run of commit 81c3fb1 (`.ci/run` with an empty HOME, `signoff run signoff/pa60.toml` whole), on the extracted core. The model rows of that run had shorter closed-loop holds in the model's staircase, which were taken back after it (see below). signoff's own table labels these rows "on the schematic" because one cell of every bench, the trim comparator, has no layout. The specification places it outside the drawn core, so it is simulated from its schematic netlist, while the core in every run folder's `cells.spice` is extracted. Rows marked pending are in `signoff/pending` with their reasons. Every RF bench trims at 27 C and 1.2 V first and then measures at the corner.

| row (bench) | limit | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| OP1dB, dBm (compress) | ≥ 6 | 1.07 | -1.11 | -0.70 | 2.78 | missed, pending |
| OP1dB from below less from above, dB (compress, project row) | ±0.1 | -0.004 | -0.009 | -0.007 | -0.127 | missed at fast_cold, pending |
| small-signal gain, dB (ac) | ≥ 12 | 21.77 | 18.97 | 15.29 | 27.69 | met |
| gain drop at 6 dBm out, dB (drive) | ±1 | 2.59 | 3.79 | 3.59 | 1.88 | missed, pending |
| AM-PM at 6 dBm out, deg (drive) | ±6 | 4.38 | 6.69 | 5.73 | -0.83 | missed at slow_cold, pending |
| PAE at 6 dBm out, % (drive) | ≥ 10 | 12.2 | 12.7 | 10.8 | 12.2 | met |
| adaptive OP1dB gain, dB (adaptive) | ≥ 2, tt only | 0.51 | | | | missed, pending |
| peak Vce at 1.26 V, V (drive) | reported | 1.74 | 1.71 | 1.71 | 1.76 | stretch |
| K, differential (stability) | > 1 | 7.25 | 9.60 | 12.19 | 2.93 | met |
| mu, differential (stability) | > 1 | 1.069 | 1.069 | 1.068 | 1.069 | met |
| K, common mode (stability) | > 1 | 6.76 | 12.03 | 14.71 | 2.70 | met |
| mu, common mode (stability) | > 1 | 1.136 | 1.136 | 1.136 | 1.136 | met |
| output with no input, dBm (quiet) | ≤ -40 | -226 | -225 | -225 | -229 | met |
| largest internal tone, dBV (quiet) | ≤ -60 | -105 | -100 | -103 | -111 | met |
| adaptive loop gain (envelope) | 0 to 0.8 | 0.20 | 0.12 | 0.02 | not measured | pending |
| bias settling, ns (envelope) | ≤ 0.5 | 0.74 | 0.70 | not measured | 0.66 | missed, pending |
| loop gain in 20 mismatch samples at fast_cold (envelope_samples, project row) | ≤ 0.8 | 0.10 to 0.26 | | | | met |
| settling in 20 mismatch samples at fast_cold, ns (envelope_samples, project row) | ≤ 0.5 | 0.69 to 0.72 | | | | missed, pending |
| start-up delay, µs (startup) | ≤ 1 | 0 | 0 | 0 | 0 | met |
| trimmed current over 20 samples, % (trim, 27 C, 1.2 V) | ±6 | -2.2 to 2.7 | -0.9 to 3.5 | | -4.4 to 0.3 | met |
| untrimmed spread over 20 samples, % (trim) | reported | -5.2 to 5.8 | -17.9 to -8.1 | | 9.5 to 21.6 | stretch |
| drift after trim, % from -20 C to 85 C (drift) | reported | -0.41, -0.27 | 0.34, -0.89 | 0.34, -0.89 | -0.92, 0.48 | stretch |
| quiescent power, mW (trim) | ≤ 26, tt only | 22.87 | | | | met |
| power-up, trim and 60 GHz gain, dB (system) | ≥ 12 | 20.75 | 18.29 | 15.15 | 25.58 | met |
| logic testbench failures and checks (logic) | 0, ≥ 32 | 0, 326 | | | | met |
| unknown outputs after reset (reset) | 0 | 0 | | | | met |
| model less transistor OP1dB, dB (model) | ±1 | -0.22 | -0.11 | -0.10 | -0.41 | met |
| model saturated output, dBm (model) | ≥ 9 | 9.40 | 7.75 | 10.59 | 10.58 | stretch, missed at slow_cold |
| model OIP3, dBm (model, two tones) | ≥ 14 | 11.73 | 10.71 | 9.30 | 8.99 | stretch, missed |
| model adaptive OP1dB gain, dB (model, project row) | ≥ 2, tt only | 0.22 | | | | missed, pending |
| detector current at 0.3 V collector swing, µA (detector, project row) | ≥ 5 | 11.35 | 9.02 | 6.72 | 20.21 | met |
| routing violations, slow and fast slack with 5% derate, ns (flow) | 0, ≥ 0, ≥ 0 | 0, 0.29, 0.12 | | | | met |

The trim columns are the trim bench's processes at 27 C and 1.2 V (tt, slow_cold and fast_cold), and the drift columns give -20 C and 85 C. The trim search ended on codes 13 to 19 at tt, 22 to 29 at slow_cold and 5 to 10 at fast_cold over the 20 samples.

The loop gain comes from first-order fits of the reference emitters' response to a 40 µA step held 3 ns with the loop closed and 3 ns with it open (adaptive bias notes). At fast_cold the open-loop response at -8 dBm of drive is not first order (rms residual 15% of its amplitude), so no loop gain is printed there. At slow_hot the envelope steps moved vb_out by only 1.2 mV and 1.4 mV, less than the 2 mV that a settling judgement needs, so no settling is printed. In both cases the other figures of the run still print.

The main figure is missed. On the extracted core the detector's base nets carry 28 fF of routing capacitance against their 24 fF coupling capacitors, which halves the detector's drive, so the adaptive loop adds only 0.51 dB to the 1 dB point at tt, against 8.70 dB on the schematic. Seven attempts on the extracted core and the detector trials on the schematic are recorded in the output compression notes.

The verdicts of that run were SIGNOFF OPEN for `signoff/pa60.toml`, every failure on the pending list, and SIGNOFF PASS for `signoff/pa60_core.toml`: zero DRC errors, an LVS match and core_gain at every corner. All three planted faults of the amplifier's configuration were caught: neutralization tied to the own collector on differential mu (0.005 at fast_cold), the detector mirror's output on vss on detector_current (1.79 µA to 2.06 µA), and the logic deciding two clocks early on the logic testbench (136 failures). The missing emitter-return via failed the core's LVS. Against the run of 9bf1ccd, the 1 dB point and the figures at 6 dBm out come from fewer trials (bench run time notes): OP1dB from below is unchanged, the point from above moved by up to 0.012 dB, now interpolated across 0.6 dB instead of 1 dB, and the drive figures by up to 0.03 degrees of AM-PM and 0.02 dB of gain. The model, logic, reset and flow rows are described in the datasheet (`doc/datasheet.rst`), whose results table and plots `make datasheet` wrote from this run.

After that run the model's closed-loop staircase went back to holding every level above -40 dBm for 1 ns, because at fast_cold the 0.45 ns holds at -30 and -26 dBm left vb_out 1.1 mV short and moved the agreement from -0.31 dB to -0.41 dB. A single model run at fast_cold after that change is given in the bench run time notes. Otherwise only documents and pending reasons changed.

![pa60_core layout](doc/pa60_core.png)

## Run time

The whole `.ci/run` of that run (81c3fb1) took 29 min 36 s of wall time on 8 cores and 215 CPU minutes (12,806 s user and 78 s system, from `/usr/bin/time`). The wall time is inside both the 30 minutes of the CI aim and the 35 minutes of the budget with the model. The CPU is 15 minutes over the aim of 200 and inside the ceiling of 240. The benches that existed at c9bb704 cost 183 CPU minutes against their aim of 160, so that aim is missed too. No corner, sample, drive level, row or fault was removed. The bench run time notes give the reasons for each window and step and the figures that moved.

The table gives each bench's budget, written before the windows changed, and its cost in the CI runs of c9bb704, 9bf1ccd and 81c3fb1. The cost of a run is the time between the first and the last file of its run folder (each run is one single-threaded process, with eight running at once), and excludes the extraction (about 3 s a run). The cost of one run moves by 10% to 30% between CI runs where nothing in it changed (compress and adaptive from c9bb704 to 9bf1ccd, envelope and trim from 9bf1ccd to 81c3fb1), and single runs of one deck on an idle machine moved by a third, so the per-run figures carry that much noise.

| bench | corners and samples | runs | before (6f9f393), CPU min | budget, CPU min | c9bb704, CPU min | 9bf1ccd, CPU min | 81c3fb1, CPU s a run | 81c3fb1, CPU min | integration, step, windows |
|---|---|---|---|---|---|---|---|---|---|
| envelope_samples | fast_cold, 20 samples | 20 | 136 | 50 | 77.7 | 70.9 | 192 to 224 | 69.0 | trap, 1 ps, reltol 1e-3; closed 14.4 ns and open 11.7 ns, six 3 ns fits |
| model | all four | 4 |  | 40 |  | 32.7 | tt 438, slow_cold 438, slow_hot 436, fast_cold 491 | 30.0 | trap, 0.25 ps; closed staircase with 1 ns holds (0.45 ns at -30 and -26 dBm in this run, taken back after it), loop-open staircase with 0.45 ns holds, transistor trials in a 0.5 dB bracket |
| compress | all four | 4 | 44 | 12 | 17.3 | 22.2 | tt 295, slow_cold 281, slow_hot 282, fast_cold 303 | 19.4 | trap, 0.25 ps, reltol 1e-3; 1.0 ns trial holds, five trials |
| envelope | all four | 4 | 85 | 16 | 17.7 | 21.6 | tt 327, slow_cold 346, slow_hot 304, fast_cold 487 | 24.4 | trap, 1 ps; closed 19.0 ns and open 15.6 ns, eight 3 ns fits |
| trim | tt, slow_cold, fast_cold, 20 samples each, and tt | 61 | 57 | 25 | 22.9 | 20.6 | 18 to 50 | 25.1 | search gear, reltol 1e-3, 10 ns largest step, to 3.16 µs; three 500 ns phases at reltol 1e-4 |
| drive | all four, and each at 1.26 V | 8 | 42 | 13 | 12.9 | 16.4 | 121 to 163, and 45 to 70 at 1.26 V, except fast_cold, whose own supply it is (121) | 13.8 | trap, 0.25 ps, and 1 ps for the peak voltage alone; two trials, read at 6 dBm |
| adaptive | tt | 1 | 20 | 6 | 8.8 | 10.1 | 610 | 10.2 | as compress, both modes |
| quiet | all four | 4 | 75 | 8 | 4.7 | 5.5 | 90 to 104 | 6.3 | trap, reltol 1e-4; kicks at 500 ns, 2.5 ns window at 0.6 ps |
| system | all four | 4 | 8 | 6 | 4.2 | 4.5 | 70 to 85 | 5.0 | gear, 10 ns largest step; RF window from 3.06 µs |
| drift | all four, at -20 C and 85 C | 8 | 6 | 3 | 2.7 | 2.4 | 15 to 20 | 2.3 | as trim, one phase |
| ac | all four | 4 | 3 | 2 | 1.3 | 1.5 | 17 to 20 | 1.2 | trim, then the small-signal analysis |
| detector | all four | 4 |  | 1 |  | 1.2 | 16 to 18 | 1.2 | trap, 1 ps, 3.1 ns |
| flow | none | 1 |  | 2 |  | 1.0 | 66 (2 threads) | 1.1 | stock OpenROAD flow, two OpenSTA sessions |
| startup | all four | 4 | 1 | 1 | 0.8 | 1.0 | 14 to 21 | 1.1 | gear, 10 µs ramp |
| stability | all four | 4 | 0.3 | 0.3 | 0.2 | 0.2 | 3 to 5 | 0.2 | s-parameters |
| logic, reset | none | 2 | 0 | 0.2 | 0.0 | 0.0 | under 1 | 0.0 | Icarus |
| faults, core configuration, build and unit tests |  |  |  | 3 | about 3 | about 4 |  | about 4 | three fault builds redraw the core |
| whole `.ci/run` |  |  | 477 | 203 (aim 200) | 174 | 216 |  | 215 |  |

The trim search now runs at reltol 1e-3. Rerun at 1e-3, all 109 searches of the run of c9bb704 ended on the same codes, and the current after trim moved by under 1e-7 of itself in the three compared, at about half the CPU. envelope_samples judges its step down on the settle before the lowest drive's pulse, one segment shorter, which moved its largest loop gain from 0.2546 to 0.2553 and left its settling figures unchanged. envelope_samples is still the bench furthest over its budget, because its six 3 ns fits take 18 ns of the 26 ns that each sample simulates.

For 81c3fb1 the searches were shortened by trials (bench run time notes). In that run compress took five trials a corner, adaptive ten, the model's transistor point two a corner, and the drive two in six of its eight runs and three at slow_hot. In single runs before the change compress took six at tt and fast_cold, the model three at tt and fast_cold, and the drive three at slow_cold. At 35 s to 40 s a trial that is about 9 CPU minutes. compress, drive and model fell by 2.8, 2.6 and 2.7 CPU minutes, while envelope and trim, which did not change, rose by 2.8 and 4.5, so the whole run stayed at 215. The tries that did not pay (a larger step, the operating point's gmin stepping, looser tolerances) are in the same notes. The remaining gap lies mostly in envelope_samples and envelope, whose settles before each fit are set by the 0.7 ns bias settling that the next redesign must bring under 0.5 ns.

## Use

The sign-off command `signoff` is a tool that the project needs, together with ngspice 45, xschem, Icarus Verilog, Magic, KLayout's Python module, Yosys, OpenROAD with OpenSTA and its flow scripts under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints.

On a fresh machine:

```
make system      # main job: power-up, trim and 60 GHz gain of the whole circuit at the typical corner
bash .ci/run     # the tests: unit tests, then signoff run on every configuration
```

`make test` is the test command that `.ci/run` runs after installing what it needs. Because a distribution's python3 refuses pip, `.ci/run` makes a virtual environment in `build/venv` that also sees the system's packages, installs pytest and NumPy into it where they are missing, and puts it first on PATH, so the benches' `python3` is that one. `make layout` draws the core into `build/layout`, `make trim60` runs the 60-sample trim that CI leaves out and writes its record into `doc/trim60.rst`, `make crossings` runs the crossings that `doc/crossings.rst` records, and `make adaptive_seeds ADAPTIVE_SEEDS=A,B` runs the adaptive bench at fast_cold on two chosen mismatch seeds (records configuration in `records/`). `make thermal_window` runs the 30 ns hold at tt that bounds the self-heating error of the short RF windows (self-heating notes), `make flow` runs the trim logic through the kit's OpenROAD flow in `build/flow`, and `make datasheet` writes the datasheet's plots and results table from the last whole run in `build/signoff/pa60` (it needs matplotlib, `pip install matplotlib`, which CI does not use).

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics (driver, output pair, adaptive bias, bias DAC, trim comparator) |
| spice | the drawn core `pa60_core` and the top level `pa60` with its coils, in SPICE |
| layout | the Magic script that draws `pa60_core`, the npn PCell writer and the picture script |
| logic | the trim search `pa60_trim` and its testbenches |
| model | the real-number envelope model of the amplifier and its Icarus testbench |
| flow | the OpenROAD flow settings and timing script of `pa60_trim` |
| benches | ngspice decks and command benches, one for each bench of the sign-off configuration |
| pa60meas | measurement code used by the benches (Fourier, compression search, loop gain, stability factors, trim) |
| signoff | the sign-off configurations of the amplifier and of the drawn core, the locked limits and the pending list |
| crossings | a configuration of the process crossings, run outside CI by `make crossings` |
| records | a configuration for records outside CI, such as the adaptive bench on chosen mismatch seeds, the neutralization-line sweeps (line_sweep, lines_rf) and vb_out's open-loop step (vb_out_step) |
| doc | the datasheet and its generators, design notes, the review table, the trim notes, the 60-sample trim record and the crossings |
| tests | unit tests of the measurement code and planted faults |
