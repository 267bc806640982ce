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

The amplifier's figures come from the CI run of this landing (`.ci/run` on a clean clone at commit 0724f4b, `signoff run signoff/pa60.toml` whole) and are simulated on the schematic netlists with estimated wire loads. A run of the same configuration in the working tree before it gave the same figures to the last digit. Rows marked pending are in `signoff/pending` with their reasons. Every RF bench trims at 27 C and 1.2 V first and then measures at the corner.

| row (bench) | limit | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| OP1dB, dBm (compress) | ≥ 6 | 7.71 | 0.50 | 0.21 | 9.93 | missed at the slow corners, pending |
| small-signal gain, dB (ac) | ≥ 12 | 23.58 | 21.37 | 17.12 | 28.30 | met |
| gain drop at 6 dBm out, dB (drive) | ±1 | 0.44 | 2.68 | 2.75 | -1.54 | missed, pending |
| AM-PM at 6 dBm out, deg (drive) | ±6 | -3.46 | -0.46 | -0.65 | 2.17 | met |
| PAE at 6 dBm out, % (drive) | ≥ 10 | 11.5 | 12.8 | 11.2 | 10.3 | met |
| adaptive OP1dB gain, dB (adaptive) | ≥ 2, tt only | 8.70 | | | | met |
| peak Vce at 1.26 V, V (drive) | reported | 1.75 | 1.72 | 1.71 | 1.76 | stretch |
| K, differential (stability) | > 1 | 4.40 | 5.21 | 8.32 | 2.02 | met |
| mu, differential (stability) | > 1 | 1.069 | 1.065 | 1.070 | 1.058 | met |
| K, common mode (stability) | > 1 | 7.41 | 12.9 | 13.4 | 3.07 | met |
| mu, common mode (stability) | > 1 | 1.136 | 1.136 | 1.136 | 1.135 | met |
| output with no input, dBm (quiet) | ≤ -40 | -260 | -260 | -263 | -260 | met |
| largest internal tone, dBV (quiet) | ≤ -60 | -126 | -120 | -122 | -132 | met |
| adaptive loop gain (envelope) | 0 to 0.8 | 0.27 | 0.13 | 0.20 | 0.52 | met |
| bias settling, ns (envelope) | ≤ 0.5 | 0.75 | 0.60 | 0.70 | 0.73 | missed, pending |
| loop gain and settling in 20 mismatch samples (envelope_samples, project rows) | ≤ 0.8, ≤ 0.5 ns | | | | 7 of 20 samples unmeasured | pending |
| start-up delay, µs (startup) | ≤ 1 | 0 | 0 | 0 | 0 | met |
| trimmed current over 20 samples, % (trim, 27 C, 1.2 V) | ±6 | -3.7 to 4.2 over the three processes | | | | met |
| untrimmed spread over 20 samples, % (trim) | reported | -16.9 to 27.1 over the three processes | | | | stretch |
| drift after trim, % from -20 C to 85 C (drift) | reported | -0.98 to 0.42 at every corner | | | | stretch |
| quiescent power, mW (trim) | ≤ 26, tt only | 22.95 | | | | met |
| power-up, trim and 60 GHz gain, dB (system) | ≥ 12 | 23.06 | | 16.82 worst | | met |
| logic testbench failures and checks (logic) | 0, ≥ 32 | 0, 141 | | | | met |
| unknown outputs after reset (reset) | 0 | 0 | | | | met |
| model agreement, flow rows | | | | | | not built, pending |

The trim search ended on codes 11 to 19 at tt, 19 to 28 at slow_cold and 3 to 11 at fast_cold over the 20 samples. The system bench's analysis time was 56 s at tt, 56 s at slow_cold, 59 s at slow_hot and 62 s at fast_cold.

The drawn core `pa60_core` (driver, output pair, adaptive bias and DAC with their wiring) is drawn by one Magic script and has its own configuration, `signoff/pa60_core.toml`. Its figures come from the extracted layout (capacitance only): zero DRC errors, an LVS match, and core_gain of 23.92 dB at tt, 21.01 dB at slow_cold, 16.54 dB at slow_hot and 30.55 dB at fast_cold (limit 12 dB), each at the code nearest the 8.0 mA target at 27 C and 1.2 V. The amplifier's configuration does not yet simulate the extracted core (pending).

![pa60_core layout](doc/pa60_core.png)

The whole CI run (`.ci/run` on a clean clone, both configurations) took 27 min 38 s of wall time on 8 cores (207 CPU minutes), within the 30-minute aim. Its last lines were SIGNOFF OPEN for pa60 and SIGNOFF PASS for pa60_core.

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

`make test` is the test command that `.ci/run` runs after installing what it needs. `make layout` draws the core into `build/layout`, `make trim60` runs the 60-sample trim that CI leaves out and writes its record into `doc/trim60.rst`, and `make crossings` runs the crossings that `doc/crossings.rst` records.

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
| doc | design notes, the review table, the trim procedure, the 60-sample trim record and the crossings |
| tests | unit tests of the measurement code and planted faults |
