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

Every bench of the amplifier's configuration simulates the drawn core `pa60_core` from its extracted layout (capacitance only), with the trim comparator and the top level's coils as netlists. The figures below come from the CI run of commit 48d2374 (`.ci/run` on a clean clone, `signoff run signoff/pa60.toml` whole), and every one of them is from the extracted core. Rows marked pending are in `signoff/pending` with their reasons. Every RF bench trims at 27 C and 1.2 V first and then measures at the corner.

| row (bench) | limit | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| OP1dB, dBm (compress) | ≥ 6 | 1.10 | -1.13 | -0.63 | 2.74 | missed, pending |
| small-signal gain, dB (ac) | ≥ 12 | 21.77 | 18.97 | 15.29 | 27.69 | met |
| gain drop at 6 dBm out, dB (drive) | ±1 | 2.52 | 3.70 | 3.54 | 1.84 | missed, pending |
| AM-PM at 6 dBm out, deg (drive) | ±6 | 4.27 | 6.50 | 5.55 | -0.68 | missed at slow_cold, pending |
| PAE at 6 dBm out, % (drive) | ≥ 10 | 12.0 | 12.6 | 10.7 | 12.1 | met |
| adaptive OP1dB gain, dB (adaptive) | ≥ 2, tt only | 0.55 | | | | missed, pending |
| peak Vce at 1.26 V, V (drive) | reported | 1.73 | 1.71 | 1.70 | 1.76 | stretch |
| K, differential (stability) | > 1 | 7.25 | 9.60 | 12.19 | 2.93 | met |
| mu, differential (stability) | > 1 | 1.070 | 1.069 | 1.068 | 1.069 | met |
| K, common mode (stability) | > 1 | 6.79 | 12.07 | 14.76 | 2.72 | met |
| mu, common mode (stability) | > 1 | 1.136 | 1.136 | 1.136 | 1.136 | met |
| output with no input, dBm (quiet) | ≤ -40 | -244 | -243 | -243 | -247 | met |
| largest internal tone, dBV (quiet) | ≤ -60 | -123 | -118 | -120 | -129 | met |
| adaptive loop gain (envelope) | 0 to 0.8 | not measured | 0.02 | not measured | 0.11 | pending |
| bias settling, ns (envelope) | ≤ 0.5 | not measured | 0.72 | not measured | 0.42 | missed, pending |
| loop gain and settling in 20 mismatch samples at fast_cold (envelope_samples, project rows) | ≤ 0.8, ≤ 0.5 ns | loop gain 0.16 to 0.21, settling 0.69 to 0.72 ns | | | | loop gain met, settling missed, pending |
| start-up delay, µs (startup) | ≤ 1 | 0 | 0 | 0 | 0 | met |
| trimmed current over 20 samples, % (trim, 27 C, 1.2 V) | ±6 | -4.4 to 3.5 over the three processes | | | | met |
| untrimmed spread over 20 samples, % (trim) | reported | -17.9 to 21.6 over the three processes | | | | stretch |
| drift after trim, % from -20 C to 85 C (drift) | reported | -0.92 to 0.48 at every corner | | | | stretch |
| quiescent power, mW (trim) | ≤ 26, tt only | 22.87 | | | | met |
| power-up, trim and 60 GHz gain, dB (system) | ≥ 12 | 20.75 | 18.29 | 15.15 | 25.58 | met |
| logic testbench failures and checks (logic) | 0, ≥ 32 | 0, 141 | | | | met |
| unknown outputs after reset (reset) | 0 | 0 | | | | met |
| model agreement, flow rows | | | | | | not built, pending |

The envelope bench could not measure the settling at tt and slow_hot, because on the extracted core the adaptive loop barely moves vb_out on its drive step, so the node's 10% band is smaller than its residual drift. Those runs stop, and with them the loop-gain figure of the same run. The trim search ended on codes 13 to 19 at tt, 22 to 29 at slow_cold and 5 to 10 at fast_cold over the 20 samples.

The main figure is missed. On the extracted core the detector's base nets carry 28 fF of routing capacitance against their 24 fF coupling capacitors, which halves the detector's drive, so the adaptive loop adds only 0.55 dB to the 1 dB point at tt, against 8.70 dB on the schematic. Seven attempts on the extracted core and the detector trials on the schematic are recorded in the output compression notes. On the schematic with the same cells the compress bench gave 7.66 dBm at tt, 2.56 dBm at slow_cold, 2.16 dBm at slow_hot and 9.39 dBm at fast_cold (outside CI).

The drawn core has its own configuration, `signoff/pa60_core.toml`. Run on the same clean clone after that CI run stopped, it gave SIGNOFF PASS with zero DRC errors, an LVS match, and core_gain of 21.76 dB at tt, 18.91 dB at slow_cold, 15.25 dB at slow_hot and 27.71 dB at fast_cold (limit 12 dB), each at the code nearest the 8.0 mA target at 27 C and 1.2 V. Both planted circuit faults of the amplifier's configuration are caught on the extracted core (neutralization tied to the own collector: differential mu 0.005 to 0.18; the logic deciding two clocks early: 67 failures), and the missing emitter-return via fails the core's LVS.

![pa60_core layout](doc/pa60_core.png)

The whole CI run on a clean clone took 69 min 23 s of wall time on 8 cores (480 CPU minutes), over the 30-minute aim and above the plan's 60-minute ceiling; the extracted core roughly doubles every transient, and envelope_samples alone costs about 140 CPU minutes. That run's verdict for pa60 was SIGNOFF FAIL, because two rows missed on the extracted core (ampm_at_6dbm at slow_cold, and bias_loop_gain unmeasured at tt and slow_hot) were not yet in `signoff/pending`. Both were added after it. Only documents, the pending list and one unit test (merged with its twin, same cases) changed after that run, so its figures stand, and with the present list they should give SIGNOFF OPEN. That was not shown: the whole CI was not run again. The core's configuration, which CI did not reach after that failure, was run on the same clone and gave SIGNOFF PASS.

## Run time

The extracted core costs each bench about twice the CPU time of the schematic. The figures below are from one run of each bench at tt, one thread per ngspice run, on the schematic with its estimated wire loads and on the extracted core (drawn core notes, amplifier on the extracted core). Each run on the extracted core includes about 3 s of extraction.

| bench | schematic | extracted | slowdown |
|---|---|---|---|
| compress | 268 s | 459 s | 1.7 |
| drive | 149 s | 456 s | 3.1 (three secant steps against two) |
| adaptive | 463 s | 893 s | 1.9 |
| ac | 16 s | 39 s | 2.4 |
| envelope | 455 s | 1060 s | 2.3 |
| envelope_samples, one sample | 131 s | 302 s | 2.3 |
| quiet | 364 s | 810 s | 2.2 |
| system | 47 s | 99 s | 2.1 |
| trim, one run | 19 s | 43 s | 2.3 |
| drift | 33 s | 73 s | 2.2 |
| startup | 7.0 s | 12.7 s | 1.8 |
| stability | 2.3 s | 4.9 s | 2.1 |
| dac | | 43 s | new testbench through the core |

## Use

The sign-off command `signoff` is a tool that the project needs, together with ngspice 45, xschem, Icarus Verilog, Magic, KLayout's Python module and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints.

On a fresh machine:

```
make system      # main job: power-up, trim and 60 GHz gain of the whole circuit at the typical corner
bash .ci/run     # the tests: unit tests, then signoff run on every configuration
```

`make test` is the test command that `.ci/run` runs after installing what it needs. `make layout` draws the core into `build/layout`, `make trim60` runs the 60-sample trim that CI leaves out and writes its record into `doc/trim60.rst`, `make crossings` runs the crossings that `doc/crossings.rst` records, and `make adaptive_seeds ADAPTIVE_SEEDS=A,B` runs the adaptive bench at fast_cold on two chosen mismatch seeds (records configuration in `records/`).

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics (driver, output pair, adaptive bias, bias DAC, trim comparator) |
| spice | the drawn core `pa60_core` and the top level `pa60` with its coils, in SPICE |
| layout | the Magic script that draws `pa60_core`, the npn PCell writer and the picture script |
| logic | the trim search `pa60_trim` and its testbenches |
| benches | ngspice decks and command benches, one for each bench of the sign-off configuration |
| pa60meas | measurement code used by the benches (Fourier, compression search, loop gain, stability factors, trim) |
| signoff | the sign-off configurations of the amplifier and of the drawn core, the locked limits and the pending list |
| crossings | a configuration of the process crossings, run outside CI by `make crossings` |
| records | a configuration for records outside CI, such as the adaptive bench on chosen mismatch seeds |
| doc | design notes, the review table, the trim procedure, the 60-sample trim record and the crossings |
| tests | unit tests of the measurement code and planted faults |
