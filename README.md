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

Every bench of the amplifier's configuration simulates the drawn core `pa60_core` from its extracted layout (capacitance only), with the trim comparator and the top level's coils as netlists. Every figure below comes from the clean-clone CI run of commit 4074c17 (`.ci/run` with an empty HOME and a PATH of the system directories alone, `signoff run signoff/pa60.toml` whole), on the extracted core. signoff's own table labels these rows "on the schematic" because one cell of every bench, the trim comparator, has no layout. The specification places it outside the drawn core, so it is simulated from its schematic netlist, while the core in every run folder's `cells.spice` is extracted. Rows marked pending are in `signoff/pending` with their reasons. Every RF bench trims at 27 C and 1.2 V first and then measures at the corner.

| row (bench) | limit | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| OP1dB, dBm (compress) | ≥ 6 | 1.07 | -1.11 | -0.70 | 2.78 | missed, pending |
| OP1dB from below less from above, dB (compress, project row) | ±0.1 | -0.004 | -0.009 | -0.007 | -0.127 | missed at fast_cold, pending |
| small-signal gain, dB (ac) | ≥ 12 | 21.77 | 18.97 | 15.29 | 27.69 | met |
| gain drop at 6 dBm out, dB (drive) | ±1 | 2.59 | 3.79 | 3.59 | 1.88 | missed, pending |
| AM-PM at 6 dBm out, deg (drive) | ±6 | 4.38 | 6.69 | 5.73 | -0.83 | missed at slow_cold, pending |
| PAE at 6 dBm out, % (drive) | ≥ 10 | 12.2 | 12.7 | 10.8 | 12.2 | met |
| saturated output, dBm (compress, project stretch row) | ≥ 8.7 | 9.22 | 8.24 | 7.72 | 10.58 | stretch, missed at slow_cold and slow_hot |
| lowest collector-emitter voltage of an output transistor at 6 dBm out, V (drive) | budget ≥ 0.35 at slow_cold | 0.395 | 0.313 | 0.316 | 0.473 | reported, budget missed |
| driver's own gain drop at 6 dBm out, dB (drive) | budget ≤ 0.3 | -0.29 | 0.07 | 0.37 | -0.79 | reported, budget missed at slow_hot |
| supply current at 6 dBm out, mA (drive) | budget ≤ 33 at slow_hot | 26.9 | 26.5 | 30.0 | 25.9 | reported, budget met |
| largest tone of rf_out that is not a harmonic of 60 GHz, at 6 dBm out, dBc (drive, project row) | ≤ -60 | -92.8 | -83.3 | -92.3 | -80.5 | met |
| adaptive OP1dB gain, dB (adaptive) | ≥ 2, tt only | 0.51 | | | | missed, pending |
| peak Vce at 1.26 V, V (drive) | reported | 1.74 | 1.71 | 1.71 | 1.76 | stretch; the peak collector-emitter voltage of an output transistor at 1.26 V and 6 dBm out, 1.71 V to 1.76 V, exceeds the npn13G2 BVceo of the kit's process specification (1.6 V typical, 1.4 V minimum) and stays below its BVcbo (4.8 V typical, 3.8 V minimum) |
| K, differential (stability) | > 1 | 7.25 | 9.60 | 12.19 | 2.93 | met without line inductance, pending |
| mu, differential (stability) | > 1 | 1.069 | 1.069 | 1.068 | 1.069 | met without line inductance, pending |
| K, common mode (stability) | > 1 | 6.76 | 12.03 | 14.71 | 2.70 | met without line inductance, pending |
| mu, common mode (stability) | > 1 | 1.136 | 1.136 | 1.136 | 1.136 | met without line inductance, pending |
| output with no input, dBm (quiet) | ≤ -40 | -226 | -225 | -225 | -229 | met |
| largest internal tone, dBV (quiet) | ≤ -60 | -105 | -100 | -103 | -111 | met |
| adaptive loop gain (envelope) | 0 to 0.8 | 0.23 | 0.13 | 0.08 | 0.33 | met |
| bias settling, ns (envelope) | ≤ 0.5 | 0.74 | 0.71 | 0.87 | 0.69 | missed, pending |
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
| model less transistor OP1dB, dB (model) | ±1 | -0.21 | -0.11 | -0.09 | -0.31 | met |
| model saturated output, dBm (model) | ≥ 9 | 9.40 | 7.75 | 10.59 | 10.58 | stretch, missed at slow_cold |
| model OIP3, dBm (model, two tones) | ≥ 14 | 11.81 | 10.71 | 9.30 | 9.17 | stretch, missed |
| model adaptive OP1dB gain, dB (model, project row) | ≥ 2, tt only | 0.23 | | | | missed, pending |
| detector current at 0.3 V collector swing, µA (detector, project row) | ≥ 5 | 11.35 | 9.02 | 6.72 | 20.21 | met |
| routing violations, slow and fast slack with 5% derate, ns (flow) | 0, ≥ 0, ≥ 0 | 0, 0.29, 0.12 | | | | met |

The trim columns are the trim bench's processes at 27 C and 1.2 V (tt, slow_cold and fast_cold), and the drift columns give -20 C and 85 C. The trim search ended on codes 13 to 19 at tt, 22 to 29 at slow_cold and 5 to 10 at fast_cold over the 20 samples.

The loop gain comes from first-order fits of the reference emitters' response to a 40 µA step held 3 ns with the loop closed and 3 ns with it open (adaptive bias notes). The envelope bench steps each corner from -20 dBm in to a top drive found in the same run, where a closed-loop staircase shows the gain 5 dB compressed: -7.97, -6.83, -3.82 and -13.32 dBm in at tt, slow_cold, slow_hot and fast_cold in this run. Both figures print at every corner.

The saturated output is read 20 dB above the 1 dB point's input, at the end of a 1 ns hold. At slow_cold the output still rose 0.07 dB over the last 3 dB of drive, but at tt and slow_hot it fell (0.05 dB and 0.31 dB), so there the figure lies a little under the peak output. The budgets beside the drive bench's figures are the plan's, for the redesign of the output arrays and the driver (design review rows R34, R38 and R41). They are printed, not gated: their limits come with the circuits that meet them.

The main figure is missed. On the extracted core the detector's base nets carry 28 fF of routing capacitance against their 24 fF coupling capacitors, which halves the detector's drive, so the adaptive loop adds only 0.51 dB to the 1 dB point at tt, against 8.70 dB on the schematic. Seven attempts on the extracted core and the detector trials on the schematic are recorded in the output compression notes. A candidate for the output headroom (16 output units of Nx = 1 a side, a new driver bias and interstage; `make candidate_arrays`) raised the transistors' OP1dB at fast_cold to 5.77 dBm on its own extracted core in single runs, but it is not drawn into the product yet, because with it the model's OP1dB lies 1.44 dB under the transistors' at fast_cold and the DAC's range no longer covers the untrimmed spread (output compression notes, Output array candidates).

The verdicts of that run were SIGNOFF OPEN for `signoff/pa60.toml`, every failure on the pending list, and SIGNOFF PASS for `signoff/pa60_core.toml`: zero DRC errors, an LVS match and core_gain at every corner. All three planted faults of the amplifier's configuration were caught: neutralization tied to the own collector on differential mu (0.005 at fast_cold), the detector mirror's output on vss on detector_current (1.79 µA to 2.06 µA), and the logic deciding two clocks early on the logic testbench (136 failures). The missing emitter-return via failed the core's LVS. Against the run of 81c3fb1 the circuits did not change. The benches added the saturated output, the drive bench's four figures and the envelope bench's top drives, and every figure that both runs print agrees, except the envelope bench's, whose drives moved to each corner's own top, and the model's rows, whose staircase holds went back to 1 ns after that run (agreement -0.31 dB instead of -0.41 dB at fast_cold, and within 0.01 dB elsewhere). The model, logic, reset and flow rows are described in the datasheet (`doc/datasheet.rst`), whose results table and plots `make datasheet` wrote from this run.

![pa60_core layout](doc/pa60_core.png)

## Run time

The whole `.ci/run` of that run (4074c17) took 29 min 10 s of wall time on 8 cores and 212 CPU minutes (12,679 s user and 69 s system, from `/usr/bin/time`), from a clean clone with an empty HOME and a PATH of the system directories alone. The wall time is inside both the 30 minutes of the CI aim and the 35 minutes of the budget. The CPU is 12 minutes over the budget of 200 and inside the ceiling of 240, so the budget is missed. The benches that existed at c9bb704, with the build and the faults, cost 179 CPU minutes in this run against their aim of 160. No corner, sample, drive level, row or fault was removed. The bench run time notes give the reasons for each window and step and the figures that moved. A second clean-clone CI run, of f0bb64f, whose benches differ only in the drive bench's lookup of the output transistors, took 28 min 26 s and 208 CPU minutes (12,410 s user and 66 s system) and printed every figure of the amplifier's configuration identical to the run of 4074c17, so the budget is missed there too. A third, of ac85f9a (documents changed only), ran on a slower machine (Xeon at 2.0 GHz, each bench run about 2.3 times as long: compress at tt 789 s against 342 s) and took 1 h 12 min 11 s of wall time and 524 CPU minutes (31,304 s user and 149 s system); it exited 0 with the same verdicts and every figure of the results table unchanged, and on that machine both the 35-minute and the 200-CPU-minute budgets are missed.

The table gives each bench's budget, written before the windows changed, and its cost in the CI runs of c9bb704, 9bf1ccd, 81c3fb1 and 4074c17. The cost of a run is the time between the first and the last file of its run folder (each run is one single-threaded process, with eight running at once), and excludes the extraction (about 3 s a run). The cost of one run moves by 10% to 30% between CI runs where nothing in it changed (compress and adaptive from c9bb704 to 9bf1ccd, envelope and trim from 9bf1ccd to 81c3fb1), and single runs of one deck on an idle machine moved by a third, so the per-run figures carry that much noise.

| bench | corners and samples | runs | before (6f9f393), CPU min | budget, CPU min | c9bb704, CPU min | 9bf1ccd, CPU min | 81c3fb1, CPU min | 4074c17, CPU s a run | 4074c17, CPU min | integration, step, windows |
|---|---|---|---|---|---|---|---|---|---|---|
| envelope_samples | fast_cold, 20 samples | 20 | 136 | 50 | 77.7 | 70.9 | 69.0 | 206 to 238 | 72.9 | trap, 1 ps, reltol 1e-3; closed 14.4 ns and open 11.7 ns, six 3 ns fits |
| model | all four | 4 |  | 40 |  | 32.7 | 30.0 | tt 442, slow_cold 455, slow_hot 437, fast_cold 514 | 30.8 | trap, 0.25 ps; closed staircase with 1 ns holds, loop-open staircase with 0.45 ns holds, transistor trials in a 0.5 dB bracket |
| compress | all four | 4 | 44 | 12 | 17.3 | 22.2 | 19.4 | tt 342, slow_cold 341, slow_hot 327, fast_cold 351 | 22.7 | trap, 0.25 ps, reltol 1e-3; 1.0 ns trial holds, five trials, and one saturated trial |
| envelope | all four | 4 | 85 | 16 | 17.7 | 21.6 | 24.4 | tt 281, slow_cold 335, slow_hot 268, fast_cold 376 | 21.0 | trap, 1 ps; 2.5 ns staircase for the top drive; closed 19.0 ns and open 15.6 ns, eight 3 ns fits |
| trim | tt, slow_cold, fast_cold, 20 samples each, and tt | 61 | 57 | 25 | 22.9 | 20.6 | 25.1 | 14 to 44 | 20.7 | search gear, reltol 1e-3, 10 ns largest step, to 3.16 µs; three 500 ns phases at reltol 1e-4 |
| drive | all four, and each at 1.26 V | 8 | 42 | 13 | 12.9 | 16.4 | 13.8 | 137 to 178, and 46 to 57 at 1.26 V, except fast_cold, whose own supply it is (107) | 14.2 | trap, 0.25 ps, and 1 ps for the peak voltage alone; two trials, read at 6 dBm |
| adaptive | tt | 1 | 20 | 6 | 8.8 | 10.1 | 10.2 | 535 | 8.9 | as compress, both modes |
| quiet | all four | 4 | 75 | 8 | 4.7 | 5.5 | 6.3 | 78 to 80 | 5.3 | trap, reltol 1e-4; kicks at 500 ns, 2.5 ns window at 0.6 ps |
| system | all four | 4 | 8 | 6 | 4.2 | 4.5 | 5.0 | 61 to 69 | 4.3 | gear, 10 ns largest step; RF window from 3.06 µs |
| drift | all four, at -20 C and 85 C | 8 | 6 | 3 | 2.7 | 2.4 | 2.3 | 13 to 19 | 2.1 | as trim, one phase |
| ac | all four | 4 | 3 | 2 | 1.3 | 1.5 | 1.2 | 22 to 27 | 1.6 | trim, then the small-signal analysis |
| detector | all four | 4 |  | 1 |  | 1.2 | 1.2 | 16 to 23 | 1.3 | trap, 1 ps, 3.1 ns |
| flow | none | 1 |  | 2 |  | 1.0 | 1.1 | 64 (2 threads) | 1.1 | stock OpenROAD flow, two OpenSTA sessions |
| startup | all four | 4 | 1 | 1 | 0.8 | 1.0 | 1.1 | 12 to 18 | 0.9 | gear, 10 µs ramp |
| stability | all four | 4 | 0.3 | 0.3 | 0.2 | 0.2 | 0.2 | 3 to 5 | 0.2 | s-parameters |
| logic, reset | none | 2 | 0 | 0.2 | 0.0 | 0.0 | 0.0 | under 1 | 0.0 | Icarus |
| faults, core configuration, build and unit tests |  |  |  | 3 | about 3 | about 4 | about 4 |  | about 4 | three fault builds redraw the core |
| whole `.ci/run` |  |  | 477 | 203 (aim 200) | 174 | 216 | 215 |  | 212 |  |

The trim search now runs at reltol 1e-3. Rerun at 1e-3, all 109 searches of the run of c9bb704 ended on the same codes, and the current after trim moved by under 1e-7 of itself in the three compared, at about half the CPU. envelope_samples judges its step down on the settle before the lowest drive's pulse, one segment shorter, which moved its largest loop gain from 0.2546 to 0.2553 and left its settling figures unchanged. envelope_samples is still the bench furthest over its budget, because its six 3 ns fits take 18 ns of the 26 ns that each sample simulates.

For 81c3fb1 the searches were shortened by trials (bench run time notes). In that run compress took five trials a corner, adaptive ten, the model's transistor point two a corner, and the drive two in six of its eight runs and three at slow_hot. In single runs before the change compress took six at tt and fast_cold, the model three at tt and fast_cold, and the drive three at slow_cold. At 35 s to 40 s a trial that is about 9 CPU minutes. compress, drive and model fell by 2.8, 2.6 and 2.7 CPU minutes, while envelope and trim, which did not change, rose by 2.8 and 4.5, so the whole run stayed at 215. The tries that did not pay (a larger step, the operating point's gmin stepping, looser tolerances) are in the same notes. The remaining gap lies mostly in envelope_samples and envelope, whose settles before each fit are set by the 0.7 ns bias settling that the next redesign must bring under 0.5 ns.

For 4074c17 the compress bench gained one saturated trial a corner (39 s to 48 s of CPU in its log) and the envelope bench a 2.5 ns staircase for its top drive (19 s to 33 s), while the drive bench's new figures come from the trials it already ran. compress rose by 3.3 CPU minutes, while envelope fell by 3.4 and envelope_samples, which did not change, rose by 3.9, within the noise above. Shorter fits in the envelope benches would have cut about a third of both, but a fit shorter than 3 ns reads the loop gain low (0.14 instead of 0.23 at tt with 2 ns fits), so they were not adopted (bench run time notes). The 12 minutes over the budget therefore stay with the envelope benches until the redesign of the adaptive bias brings the settling, and with it the settles before each fit, under 0.5 ns.

## Use

The sign-off command `signoff` is a tool that the project needs, together with ngspice 45, xschem, Icarus Verilog, Magic, KLayout's Python module, Yosys, OpenROAD with OpenSTA and its flow scripts under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints.

On a fresh machine:

```
make system      # main job: power-up, trim and 60 GHz gain of the whole circuit at the typical corner
bash .ci/run     # the tests: unit tests, then signoff run on every configuration
```

`make test` is the test command that `.ci/run` runs after installing what it needs. Because a distribution's python3 refuses pip, `.ci/run` makes a virtual environment in `build/venv` that also sees the system's packages, installs pytest and NumPy into it where they are missing, and puts it first on PATH, so the benches' `python3` is that one. `make layout` draws the core into `build/layout`, `make trim60` runs the 60-sample trim that CI leaves out and writes its record into `doc/trim60.rst`, `make crossings` runs the crossings that `doc/crossings.rst` records, and `make adaptive_seeds ADAPTIVE_SEEDS=A,B` runs the adaptive bench at fast_cold on two chosen mismatch seeds (records configuration in `records/`). `make candidate_arrays` applies the output headroom candidate in `records/candidates/` (16 output units a side, a new driver bias and interstage, not adopted in the product; output compression notes) to a copy of the committed tree in `build/candidate_arrays`, draws it and runs the core's own configuration on it. `make thermal_window` runs the 30 ns hold at tt that bounds the self-heating error of the short RF windows (self-heating notes), `make flow` runs the trim logic through the kit's OpenROAD flow in `build/flow`, and `make datasheet` writes the datasheet's plots and results table from the last whole run in `build/signoff/pa60` (it needs matplotlib, `pip install matplotlib`, which CI does not use).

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
| records | the output headroom candidate as a patch (`records/candidates/`), and a configuration for records outside CI, such as the adaptive bench on chosen mismatch seeds, the neutralization-line sweeps (line_sweep, lines_rf) and vb_out's open-loop step (vb_out_step) |
| doc | the datasheet and its generators, design notes, the review table, the trim notes, the 60-sample trim record and the crossings |
| tests | unit tests of the measurement code and planted faults |
