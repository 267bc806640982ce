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

RESULTS_TABLE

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
