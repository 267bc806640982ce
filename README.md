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

Every bench of the amplifier's configuration simulates the drawn core `pa60_core` from its extracted layout (capacitance only), with the trim comparator and the top level's coils as netlists. Every figure below comes from the clean-clone CI run of commit c9bb704 (`.ci/run` with an empty HOME, `signoff run signoff/pa60.toml` whole), on the extracted core. signoff's own table labels these rows "on the schematic", while the netlist in every run folder (`cells.spice`) is the extracted core. Rows marked pending are in `signoff/pending` with their reasons. Every RF bench trims at 27 C and 1.2 V first and then measures at the corner.

| row (bench) | limit | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| OP1dB, dBm (compress) | ≥ 6 | 1.07 | -1.11 | -0.70 | 2.78 | missed, pending |
| OP1dB from below less from above, dB (compress, project row) | ±0.1 | -0.015 | 0.003 | -0.005 | -0.128 | missed at fast_cold, pending |
| small-signal gain, dB (ac) | ≥ 12 | 21.77 | 18.97 | 15.29 | 27.69 | met |
| gain drop at 6 dBm out, dB (drive) | ±1 | 2.59 | 3.79 | 3.57 | 1.89 | missed, pending |
| AM-PM at 6 dBm out, deg (drive) | ±6 | 4.37 | 6.66 | 5.73 | -0.82 | missed at slow_cold, pending |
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
| loop gain in 20 mismatch samples at fast_cold (envelope_samples, project row) | ≤ 0.8 | 0.10 to 0.25 | | | | met |
| settling in 20 mismatch samples at fast_cold, ns (envelope_samples, project row) | ≤ 0.5 | 0.69 to 0.72 | | | | missed, pending |
| start-up delay, µs (startup) | ≤ 1 | 0 | 0 | 0 | 0 | met |
| trimmed current over 20 samples, % (trim, 27 C, 1.2 V) | ±6 | -2.2 to 2.7 | -0.9 to 3.5 | | -4.4 to 0.3 | met |
| untrimmed spread over 20 samples, % (trim) | reported | -5.2 to 5.8 | -17.9 to -8.1 | | 9.5 to 21.6 | stretch |
| drift after trim, % from -20 C to 85 C (drift) | reported | -0.41, -0.27 | 0.34, -0.89 | 0.34, -0.89 | -0.92, 0.48 | stretch |
| quiescent power, mW (trim) | ≤ 26, tt only | 22.87 | | | | met |
| power-up, trim and 60 GHz gain, dB (system) | ≥ 12 | 20.75 | 18.29 | 15.15 | 25.58 | met |
| logic testbench failures and checks (logic) | 0, ≥ 32 | 0, 141 | | | | met |
| unknown outputs after reset (reset) | 0 | 0 | | | | met |
| model agreement, flow rows | | | | | | not built, pending |

The trim columns are the trim bench's processes at 27 C and 1.2 V (tt, slow_cold and fast_cold), and the drift columns give -20 C and 85 C. The trim search ended on codes 13 to 19 at tt, 22 to 29 at slow_cold and 5 to 10 at fast_cold over the 20 samples.

The loop gain comes from first-order fits of the reference emitters' response to a 40 µA step held 3 ns with the loop closed and 3 ns with it open (adaptive bias notes). At fast_cold the open-loop response at -8 dBm of drive is not first order (rms residual 15% of its amplitude), so no loop gain is printed there. At slow_hot the envelope steps moved vb_out by only 1.2 mV and 1.4 mV, less than the 2 mV that a settling judgement needs, so no settling is printed. In both cases the other figures of the run still print.

The main figure is missed. On the extracted core the detector's base nets carry 28 fF of routing capacitance against their 24 fF coupling capacitors, which halves the detector's drive, so the adaptive loop adds only 0.51 dB to the 1 dB point at tt, against 8.70 dB on the schematic. Seven attempts on the extracted core and the detector trials on the schematic are recorded in the output compression notes.

The verdicts of that run were SIGNOFF OPEN for `signoff/pa60.toml`, every failure on the pending list, and SIGNOFF PASS for `signoff/pa60_core.toml`: zero DRC errors, an LVS match and core_gain at every corner. Both planted circuit faults of the amplifier's configuration were caught (neutralization tied to the own collector, on differential mu; the logic deciding two clocks early, on the logic testbench), and the missing emitter-return via failed the core's LVS. After that run only documents and the wording of pending reasons changed, and one helper of the envelope bench was merged from two copies. The merged code's measurement, rerun on that run's envelope data at tt, slow_hot and fast_cold, printed the same lines. The whole CI was not run again after it.

![pa60_core layout](doc/pa60_core.png)

## Run time

The whole `.ci/run` of that run took 24 min 0 s of wall time on 8 cores and 174 CPU minutes (10,389 s user and 56 s system, from `/usr/bin/time`). The aim is 160 CPU minutes and 30 minutes of wall time, so the wall time is met and the CPU aim is missed by 14 minutes. The run of 6f9f393 before the change took 477 CPU minutes for the same benches. No corner, sample, drive level, row or fault was removed. The bench run time notes give the reasons for each window and step and the figures that moved.

The table gives each bench's budget, written before the windows changed, and its cost in the CI run of c9bb704. The cost of a run is the time between the first and the last file of its run folder (each run is one single-threaded process, with eight running at once), and excludes the extraction (about 3 s a run).

| bench | corners and samples | runs | before (6f9f393), CPU min | budget, CPU min | c9bb704, CPU s a run | c9bb704, CPU min | integration, step, windows |
|---|---|---|---|---|---|---|---|
| envelope_samples | fast_cold, 20 samples | 20 | 136 | 50 | 204 to 267 | 77.7 | trap, 1 ps, reltol 1e-3; closed 15.5 ns and open 11.7 ns, six 3 ns fits |
| trim | tt, slow_cold, fast_cold, 20 samples each, and tt | 61 | 57 | 25 | 18 to 35 | 22.9 | gear, 10 ns largest step, reltol 1e-4; search to 3.16 µs, three 500 ns phases |
| envelope | all four | 4 | 85 | 16 | tt 233, slow_cold 258, slow_hot 215, fast_cold 358 | 17.7 | trap, 1 ps; closed 19.0 ns and open 15.6 ns, eight 3 ns fits |
| compress | all four | 4 | 44 | 12 | tt 258, slow_cold 250, slow_hot 260, fast_cold 272 | 17.3 | trap, 0.25 ps, reltol 1e-3; 1.0 ns trial holds |
| drive | all four, and each at 1.26 V | 8 | 42 | 13 | 103 to 133, and 53 to 59 at 1.26 V (fast_cold's own supply: 103) | 12.9 | trap, 0.25 ps, and 1 ps for the peak voltage alone |
| adaptive | tt | 1 | 20 | 6 | 526 | 8.8 | as compress, both modes |
| quiet | all four | 4 | 75 | 8 | 69 to 74 | 4.7 | trap, reltol 1e-4; kicks at 500 ns, 2.5 ns window at 0.6 ps |
| system | all four | 4 | 8 | 6 | 59 to 67 | 4.2 | gear, 10 ns largest step; RF window from 3.06 µs |
| drift | all four, at -20 C and 85 C | 8 | 6 | 3 | 17 to 24 | 2.7 | as trim, one phase |
| ac | all four | 4 | 3 | 2 | 18 to 20 | 1.3 | trim, then the small-signal analysis |
| startup | all four | 4 | 1 | 1 | 11 to 15 | 0.8 | gear, 10 µs ramp |
| stability | all four | 4 | 0.3 | 0.3 | 3 to 5 | 0.2 | s-parameters |
| logic, reset | none | 2 | 0 | 0.2 | under 1 | 0.0 | Icarus |
| faults, core configuration, build and unit tests | | | | 3 | | about 3 | |
| whole `.ci/run` | | | 477 | 160 | | 174 | |

envelope_samples is the bench that misses its budget. Its six fits of 3 ns alone take about 18 ns of the 27 ns that each sample simulates, at 6 to 8 s of CPU a simulated ns. The trim search is held at its 100 ns tester clock by the slow settling of the DAC's MSB (bench run time notes), and it runs about 110 times in one CI.

## Use

The sign-off command `signoff` is a tool that the project needs, together with ngspice 45, xschem, Icarus Verilog, Magic, KLayout's Python module, Yosys, OpenROAD with OpenSTA and its flow scripts under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints.

On a fresh machine:

```
make system      # main job: power-up, trim and 60 GHz gain of the whole circuit at the typical corner
bash .ci/run     # the tests: unit tests, then signoff run on every configuration
```

`make test` is the test command that `.ci/run` runs after installing what it needs. `make layout` draws the core into `build/layout`, `make trim60` runs the 60-sample trim that CI leaves out and writes its record into `doc/trim60.rst`, `make crossings` runs the crossings that `doc/crossings.rst` records, and `make adaptive_seeds ADAPTIVE_SEEDS=A,B` runs the adaptive bench at fast_cold on two chosen mismatch seeds (records configuration in `records/`). `make thermal_window` runs the 30 ns hold at tt that bounds the self-heating error of the short RF windows (self-heating notes), `make flow` runs the trim logic through the kit's OpenROAD flow in `build/flow`, and `make datasheet` writes the datasheet's plots and results table from the last whole run in `build/signoff/pa60` (it needs matplotlib, `pip install matplotlib`, which CI does not use).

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
| records | a configuration for records outside CI, such as the adaptive bench on chosen mismatch seeds |
| doc | the datasheet and its generators, design notes, the review table, the trim notes, the 60-sample trim record and the crossings |
| tests | unit tests of the measurement code and planted faults |
