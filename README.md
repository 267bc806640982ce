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

All figures come from one run of `.ci/run` on a clean clone (`signoff run signoff/pa60.toml`, the whole configuration) and are simulated on the schematic netlists with estimated wire loads. No layout is drawn yet, so no figure comes from an extracted layout. Rows marked pending are in `signoff/pending` with their reasons. Every RF bench trims at 27 C and 1.2 V first and then measures at the corner.

| row (bench) | limit | tt | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| OP1dB, dBm (compress) | ≥ 6 | -0.46 | -3.13 | -0.02 | -1.61 | missed, pending |
| small-signal gain, dB (ac) | ≥ 12 | 23.86 | 20.90 | 18.46 | 27.61 | met |
| gain drop at 6 dBm out, dB (drive) | ±1 | 3.55 | 4.79 | 4.11 | 3.38 | missed, pending |
| AM-PM at 6 dBm out, deg (drive) | ±6 | 1.64 | 3.72 | 1.75 | -0.36 | met |
| PAE at 6 dBm out, % (drive) | ≥ 10 | 12.4 | 13.6 | 11.8 | 11.7 | met |
| adaptive OP1dB gain, dB (adaptive) | ≥ 2, tt only | 0.21 | | | | missed, pending |
| peak Vce at 1.26 V, V (drive) | reported | 1.75 | 1.72 | 1.72 | 1.78 | stretch |
| K, differential (stability) | > 1 | 3.44 | 4.48 | 6.50 | 1.54 | met |
| mu, differential (stability) | > 1 | 1.052 | 1.051 | 1.064 | 1.038 | met |
| K, common mode (stability) | > 1 | 6.35 | 12.1 | 13.0 | 2.70 | met |
| mu, common mode (stability) | > 1 | 1.136 | 1.136 | 1.136 | 1.136 | met |
| output with no input, dBm (quiet) | ≤ -40 | -260 | -263 | -261 | -260 | met |
| largest internal tone, dBV (quiet) | ≤ -60 | -126 | -120 | -122 | -132 | met |
| adaptive loop gain (envelope) | 0 to 0.8 | 0.064 | 0.067 | 0.117 | 0.261 | met |
| bias settling, ns (envelope) | ≤ 0.5 | 0.80 | 0.80 | 0.88 | 0.84 | missed, pending |
| start-up delay, µs (startup) | ≤ 1 | 0 | 0 | 0 | 0 | met |
| trimmed current over 20 samples, % (trim, 27 C, 1.2 V) | ±6 | -1.8 to 2.8 | -0.7 to 4.0 | | -3.5 to 2.6 | met |
| untrimmed spread over 20 samples, % (trim) | reported | -7.4 to 12.7 | -21.1 to -3.0 | | 7.9 to 30.2 | stretch |
| drift after trim, % at -20 C / 85 C (drift) | reported | -16.8 / 20.4 | -16.5 / 20.3 | -16.5 / 20.3 | -16.8 / 20.8 | stretch |
| quiescent power, mW (trim) | ≤ 26, tt only | 22.8 | | | | met |
| power-up, trim and 60 GHz gain, dB (system) | ≥ 12 | 22.0 | 19.4 | 17.2 | 25.1 | met |
| logic testbench failures and checks (logic) | 0, ≥ 32 | 0, 141 | | | | met |
| unknown outputs after reset (reset) | 0 | 0 | | | | met |
| model agreement, flow rows | | | | | | not built, pending |

The system bench's analysis time was 47 s at tt, 46 s at slow_cold, 54 s at slow_hot and 50 s at fast_cold. The whole CI run took 18 min 42 s of wall time on 8 cores (128 CPU minutes).

## Use

The sign-off command `signoff` is a tool that the project needs, together with ngspice 45, xschem, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints.

On a fresh machine:

```
make system      # main job: power-up, trim and 60 GHz gain of the whole circuit at the typical corner
bash .ci/run     # the tests: unit tests, then signoff run on every configuration
```

`make test` is the test command that `.ci/run` runs after installing what it needs.

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics (driver, output pair, adaptive bias, bias DAC, trim comparator) |
| spice | the drawn core `pa60_core` and the top level `pa60` with its coils, in SPICE |
| logic | the trim search `pa60_trim` and its testbenches |
| benches | ngspice decks and command benches, one for each bench of the sign-off configuration |
| pa60meas | measurement code used by the benches (Fourier, compression search, loop gain, stability factors, trim) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design notes, the review table and the trim procedure |
| tests | unit tests of the measurement code and planted faults |
