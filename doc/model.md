# lasar model

The model describes lasar_core with real numbers in SystemVerilog, for Icarus Verilog 13
(`iverilog -g2012`). It is fast enough for the long records of the SNDR and linearity
figures (a 4096-sample sine or a 6400-step ramp takes about 3 s), and it takes every
block's figures from a parameter file that the ngspice benches write. Each block of the core
is one module in `model/`, and the top, `lasar_model`, connects them as `lasar_core.spice`
does.

| module | file | models |
|---|---|---|
| `sampler` | `model/sampler.sv` | the bootstrapped switches, a first-order track and the sampled kT/C noise |
| `cdac` | `model/cdac.sv` | one differential DAC with its own unit, dummy and parasitic capacitances |
| `comparator` | `model/comparator.sv` | offset, input noise and the decision-time law |
| `reference` | `model/reference.sv` | droop of VREFP - VREFN at every DAC step and its recovery |
| `sequencer` | `model/sequencer.sv` | the clock selectors and sar_logic in both modes: firing, switching table, D, DONE and cut-off |
| `parameter_file` | `model/parameter_file.sv` | the parameter file reader |
| `lasar_model` | `model/lasar_model.sv` | the top |
| `lasar_model_tb` | `model/bench.sv` | the testbench that writes code dumps |

## Conversion

CLK high tracks the input. The sampler follows VIN with the time constant `sample_tau` and,
when CLK falls, holds one value for all four DACs, to which one gaussian of rms
`sample_noise` is added. During track every DAC is at code 100000.

Each DAC side has the units of bits 5 to 0 (2^b units for bit b), a dummy and a top-plate
parasitic. With the bit values x_b of the DAC's code, Cp_b the sum of the p-side units of
bit b and Cp the total of all p-side units, the dummy and the parasitic (the n side alike),
the residue at the comparator is

    residue = held - span * sum over b of (x_b - t_b) * (Cp_b / Cp + Cn_b / Cn)

where t_b is bit b of the track code 100000 and span is VREFP - VREFN at that instant. A
comparator decides 1 when residue + noise > offset, with noise a gaussian of rms
`comparator_noise` drawn at each firing. Its decision takes

    delay_t0 + delay_tau * ln(delay_v0 / |residue - offset|)

but never less than delay_t0 / 4. The residue is taken at the firing instant, so a DAC step
during the decision does not change it.

The sequencer sets the timing below. A decision d_n is bit n of the code, MSB first.

| event | time |
|---|---|
| sampling | CLK falls |
| START: comparator 1 fires, DAC3 and DAC4 take their hypotheses for bit 2 | start_delay after CLK falls |
| d_n | the firing plus the decision time |
| next firing (normal mode) | selector_delay after d_n, slice 3 or 4 for odd n, slice 1 or 2 for even n, the first when d_n = 1 |
| DAC step caused by d_n | loop_delay after d_n |
| D and DONE | selector_delay after d6 |
| DONE falls, every DAC returns to 100000 | CLK rises |

Pair A (slices 1 and 2) decides the odd bits and pair B (slices 3 and 4) the even bits.
After d_n every DAC takes bit n, and the deciding pair prepares the bit after the other
pair's next decision: its hypothesis-1 slice (1 or 3) sets bit n+1 to 1 and its
hypothesis-0 slice (2 or 4) to 0, and both set bit n+2 to 1. START is the same rule for pair B
with n = 0. After d5 only bit 5 moves, and d6 moves nothing.

| step | DAC1 | DAC2 | DAC3 | DAC4 |
|---|---|---|---|---|
| track | 100000 | 100000 | 100000 | 100000 |
| START | | | w2 = 1 | w1 = 0, w2 = 1 |
| d1 | w1 = d1, w2 = 1, w3 = 1 | w1 = d1, w2 = 0, w3 = 1 | w1 = d1 | w1 = d1 |
| d2 | w2 = d2 | w2 = d2 | w2 = d2, w3 = 1, w4 = 1 | w2 = d2, w3 = 0, w4 = 1 |
| d3, d4 | as d1, d2 one bit lower | | | |
| d5 | w5 = d5 | w5 = d5 | w5 = d5 | w5 = d5 |

The look-ahead holds only while a DAC step lands before its pair fires again, two selector
delays and one decision after the step's own decision. A slower loop leaves the fired slice
on its old code, and the model then converts with that residue, as the circuit would.

A conversion that CLK cuts off (by rising before DONE) leaves D[5:0] at the code of the
conversion before, as sar_logic's code registers do, and DONE does not rise for it.

### Test mode

With TEST = 1 and exactly one of TS1 to TS4 high, that slice alone converts as a plain
serial SAR from code 100000. It fires start_delay after CLK falls and again settle_delay
after each decision, and its DAC takes bit n = d_n and bit n+1 = 1 loop_delay after d_n. D
and DONE follow d6 as in normal mode. The other slices stay idle, and with no slice or more
than one selected nothing fires.

### Reference droop

Every DAC step, including the START step and the return to track, lowers the span by
droop x u / u1, where u is the number of p-side units whose bottom plate moves in all four
DACs and u1 is the same count for the d1 = 0 step of the switching table (128 units, worked
out by the sequencer from its own table). The sag decays with `droop_tau`, and the sags of
overlapping steps add.

## Ports and parameters

| port | direction | type | function |
|---|---|---|---|
| CLK | input | logic | high = track |
| VIN | input | real | differential input VINP - VINN in volts |
| TEST | input | logic | 1 selects test mode |
| TS1 to TS4 | input | logic | slice used in test mode |
| D[5:0] | output | logic | code, D5 = MSB, valid while DONE is high |
| DONE | output | logic | rises selector_delay after d6, falls when CLK rises |

| parameter | default | function |
|---|---|---|
| PARAMETERS | "" | parameter file; `+parameters=` takes its place at run time |
| SEED | 1 | noise seed; `+seed=` takes its place. The sampler draws from stream 5 x SEED and comparator s from 5 x SEED + s |

## Parameter file

The file holds one `name value` pair per line, with the value in SI units, in any order,
without comments or blank lines. A missing, unknown or repeated name, an unreadable line or a
file that cannot be opened stops the model with `$fatal` and exit status 1.

| name | unit | meaning |
|---|---|---|
| vref_span | V | VREFP - VREFN without droop |
| sample_tau | s | track time constant |
| sample_noise | V rms | differential sampled noise |
| comparator_noise | V rms | comparator input noise |
| delay_t0, delay_v0, delay_tau | s, V, s | decision-time law |
| droop, droop_tau | V, s | span droop of the d1 = 0 step and its recovery |
| selector_delay | s | decision to the next firing, and d6 to DONE |
| loop_delay | s | decision to the DAC step it causes |
| start_delay | s | CLK fall to START |
| settle_delay | s | decision to the next firing in test mode |
| offset1 to offset4 | V | comparator offsets |
| unit{s}{side}{b}_{i} | F | unit i of bit b, slice s, side p or n (unit3p5_17) |
| unit{s}{side}d | F | dummy unit (unit1nd) |
| parasitic{s}{side} | F | top-plate parasitic (parasitic2p) |

## Testbench

`lasar_model_tb` runs the model on a clock of the given period, high for its first quarter,
and prints one record per conversion and the closing count in the code-dump format that
`lasar/dump.py` reads:

    conversion 0 vin -0.787500 bits 0 0 0 0 0 0 done 1
    conversions 128

The bits are D5 to D0, done tells whether DONE rose, and vin is the input at the
conversion's sampling instant. A record is printed at the end of the next track phase.

| plusarg | function |
|---|---|
| `+parameters=path` | parameter file |
| `+inputs=path` | input list, one differential voltage per line and conversion, applied from the start of that conversion's track phase |
| `+sine=amplitude,frequency` | a sine source in place of the list, with `+conversions=count` |
| `+period=seconds` | clock period, 25e-9 by default |
| `+seed=n` | noise seed |
| `+slice=s` | 0 for normal mode (default), 1 to 4 for test mode on that slice |

The sine is updated 16 times per track phase and the sampler treats it as linear between
updates, which is within 0.25 mV of the sine for 0.8 V at 20 MHz.

## Python

`lasar/model.py` compiles and runs the model:

| function | returns |
|---|---|
| `names()` | every parameter name |
| `ideal_parameters(vref_span=0.894, parasitic_fraction=0.1175)` | nominal values with equal 5.4 fF units and no offset, noise or droop |
| `write_parameters(values, path)`, `read_parameters(path)` | the file, with the model's own checks |
| `run(parameters_path, inputs, folder, seed=1, period=25e-9, test_slice=0)` | the `Dump` of the run |
| `compile_model(folder)` | the compiled testbench, rebuilt only when a source is newer |

inputs is a list of voltages, the path of an input list, or `Sine(amplitude, frequency,
conversions)`. A failed compile or run raises `ModelError`.

The parasitic of `ideal_parameters` is parasitic_fraction of the 64 units of a side, so the
defaults give a 25 mV LSB. Its loop_delay is 0.7 ns, the analog loop at tt (0.635 of the
1.09 ns digital loop, settle and selector benches). The look-ahead needs a loop shorter than
two selector delays and the next decision, at least 0.84 ns with these values, and a 1 ns
loop gives wrong codes on most of a ramp (`test_slow_dac_loop_breaks_the_look_ahead`).

## Differences from the circuit

START sets up DAC3 and DAC4 in the same instant as it fires comparator 1, which cannot
disturb comparator 1 because DAC1 stays at the track code until d1. A DAC step lands whole
after loop_delay, where the circuit's residue settles through it, and every switching event
droops the span in proportion to the units that it moves, scaled from the d1 = 0 event that
the loop deck measures. The comparator's hysteresis of 0.1 to 0.3 mV and its kickback are
not modelled.

## Icarus Verilog 13

Four limits of Icarus 13 shaped the code. It has no associative arrays, so the reader maps
every name to a fixed slot. A string-typed parameter cannot be read in an expression, so
PARAMETERS is untyped. `fork ... join_none` loses the automatic variables of its caller, so
every delayed action is a nonblocking assignment with a delay, tagged with its conversion
number and dropped once that conversion is over. An inline genvar cannot index the bits that
the comparators drive, so `lasar_model` declares it apart from its loop. Real-valued ports
work, so VIN is a `real` port.

## Verification

`tests/test_model.py` (part of `make unit`) runs the model with the ideal parameters on a
128-step full-scale ramp (every code, all equal to floor(vin / LSB) + 32) and on the 64 code
centres, in test mode on each slice against normal mode at 20 MS/s, and on a sine whose
printed inputs must match the sampling instants. With a slow track (2 ns and 200 ps) the
codes must follow the first-order response, the previous sample's share for alternating
steps and the gain and phase lag for a sine. It also checks that an offset of 1 LSB on
comparator 1 moves the midscale transition by 1 LSB, that a missing p-side MSB unit in DAC3
reads one code low between -25 and -12.5 mV, that a cut-off leaves D at the code before, that
droop pushes codes outward, that noise follows the seed, and that a missing name, a blank
line, an unknown or repeated name, a garbled value (`tests/cases/model_bad_lines.txt`) and an
absent file each stop the model.

The `model` bench runs the model with the parameters of its own block decks at every corner
and on 20 mismatch seeds at tt, and the `ramp` bench compares the model's code transitions
with the transistors' on the same 128-step ramp at every corner (README, Model).
