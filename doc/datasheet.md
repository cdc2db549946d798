# lasar datasheet

lasar converts a differential input of 1.6 Vppd into a 6-bit code at 40 MS/s. The input is
sampled by a bootstrapped switch pair onto four capacitive DACs, and four StrongArm
comparators decide the bits in look-ahead order, so that each bit takes one comparator
decision and one clock-selector delay. Every figure on this page is from schematic
simulation in ngspice with the SKY130 models (no layout exists yet), and each names the bench
that made it. Figures from the sign-off run name that run; block figures come from the block
benches run one corner at a time with `signoff sim`.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| sample rate | 40 MS/s normal mode, 20 MS/s test mode |
| CLK | high = track, 25% duty (6.25 ns at 40 MS/s) |
| input common mode | 0.9 V |
| full scale | 1.6 Vppd, LSB 25 mV |
| VREFP - VREFN | 0.867 V, centred on 0.9 V |

The reference span is 0.8 V times (DAC total + top-plate parasitic) / DAC total. The
schematic's top-plate parasitic is 8.4% of the DAC total at tt (6.8% at ss, 10.3% at ff,
`dacstep` bench), so the span is 0.867 V. It will be taken again from the extracted
parasitic once the layout exists.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V supply and ground |
| VINP, VINN | input | differential analog input |
| VREFP, VREFN | input | DAC references, decoupled inside by `refcap` |
| CLK | input | sample clock, high = track |
| D[5:0] | output | code, D5 = MSB; valid while DONE is high |
| DONE | output | rises when d6 is registered, falls when CLK rises |
| TEST | input | 1 selects test mode |
| TSEL[1:0] | input | slice used in test mode (0 to 3 for slices 1 to 4) |
| TCK | input | test shift clock, asynchronous to CLK |
| RST_N | input | asynchronous reset of the test controller, active low |
| TDO | output | test frames, 0 in normal mode |

## Conversion

CLK high tracks the input with every DAC at code 100000. When CLK falls the four boosted
gates fall together, which gives all four DACs one sampling instant. START follows from a
delay chain in `sar_logic` that ends after the boosted gates are off, so no bottom plate
moves while a switch still conducts. START fires comparator 1 and sets DAC3 and DAC4 to the
two hypotheses for bit 2. Each decision then fires, through the selector of its pair, the
slice whose DAC already holds the residue for the next bit, and `sar_logic` sets up the
slices of the deciding pair for the bit after. DONE rises with the sixth decision.

| step | fires | DAC switching done in the background |
|---|---|---|
| START | comp 1 | DAC3 = 110000, DAC4 = 010000 |
| d1 | comp 3 if d1 = 1, else comp 4 | DAC1 and DAC2 hold both hypotheses for d3 |
| d2 | comp 1 if d2 = 1, else comp 2 | DAC3 and DAC4 hold both hypotheses for d4 |
| d3 to d5 | alternate as above | |
| d6 | nothing | DONE |

![One conversion at tt](conversion.png)

The figure (settle bench at tt, schematic, from the CI sign-off run, drawn by `make plots`)
shows the four residues and clocks for an input of -12.5 mV (code 31). Slices 3 and 4 take
their hypotheses at START, comparator 1 decides d1 = 0 and fires slice 4, and from then on
each firing finds its residue already settled.

A conversion cut off by the next track phase leaves the bits decided so far in D[5:0] and
older bits below them. DONE does not rise for it.

## Test mode

With TEST = 1 every bit is decided by the slice that TSEL selects, as a plain serial SAR. The
selector refires that slice a settle delay after its RDY has fallen. `test_ctrl` reads the
code at DONE through a request and acknowledge handshake and shifts it out on TDO, one frame
per request:

| field | bits | value |
|---|---|---|
| idle | at least 1 | 0 |
| start | 1 | 1 |
| valid | 1 | 1 for a captured code, 0 when the request was not acknowledged within its slot |
| data | 6 | D5 first, 000000 when not valid |

A frame slot is 32 TCK cycles. The request is raised from cycle 8 once the DONE side is idle,
the frame is loaded at the end of the slot, and an unacknowledged request is cancelled
there. The code is captured at the second DONE after the request, so DONE must come at
least twice within 23 TCK cycles. A late acknowledge of a cancelled request is dropped.

## Block figures

From the block benches run one corner at a time with `signoff sim` (schematic).

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| sampler | track resistance, worst of 0.5 V and 1.3 V input | 167 ohm | 173 ohm | 180 ohm | dacstep |
| sampler | full-scale step to 3 mV | 1.68 ns | 2.18 ns | 1.40 ns | dacstep |
| sampler | CLK fall to boosted gate off | 90 to 150 ps | 170 to 190 ps | 120 to 130 ps | dacstep and stress waveforms |
| cdac | MSB step to 6.25 mV | 390 ps | 620 ps | 280 ps | dacstep |
| cdac | top-plate parasitic | 8.4% | 6.8% | 10.3% | dacstep |
| refcap | capacitance at 0.9 V | 166 pF | 170 pF | 162 pF | ac check run while sizing, not a committed bench |
| comparator | CK to RDY at about 1 LSB | 563 ps | 738 ps | 463 ps | comparator |
| comparator | energy per decision | 278 fJ | 202 fJ | 319 fJ | comparator |
| comparator | residual kickback | 0.25 mV | 0.64 mV | 0.32 mV | comparator |
| comparator | input capacitance, evaluate | 48 fF | 48 fF | 48 fF | comparator |
| comparator | hysteresis | 0.48 mV | | | comparator |
| clksel | set to CK rise | 438 ps | 578 ps | 357 ps | selector |
| clksel | digital loop (RDY to the same pair's next firing) | 1.37 ns | 1.80 ns | 1.12 ns | selector |
| clksel | test-mode settle delay | 0.94 ns | 1.22 ns | 0.76 ns | selector |
| sar_logic | RDY to DAC bit | 1.00 ns | 1.40 ns | 0.82 ns | logicsim |
| sar_logic | CLK fall to START | 465 ps | 645 ps | 385 ps | logicsim |

Several block budgets of the plan are missed: the comparator's decision time (300 ps),
energy (60 fJ) and evaluate-state input capacitance (35 fF), the selector's logic delay
(150 ps) and sar_logic's RDY-to-DAC delay (350 ps). The analog loop is therefore longer than
0.7 times the digital loop at every corner, which the residue errors below show at ss.

## Converter figures

From the sign-off run of CI (`signoff run -j 4 signoff/lasar.toml`), schematic.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| worst code error, 16 code centres | 1 LSB | 0 | 0 | 1 | convert |
| power at 40 MS/s | 2 mW | 0.60 mW | 0.54 mW | 0.70 mW | convert |
| 128-step ramp: missing codes | 0 | 0 | 0 | 0 | ramp |
| 128-step ramp: falling steps | 0 | 0 | 0 | 0 | ramp |
| worst residue error at a firing | 6.25 mV | 9.5 mV | 68.8 mV | 10.5 mV | settle |
| comparator offset sigma, 30 seeds | 4 mV | 2.57 mV | | | offset |
| trip point against the same comparator's offset, worst of 4 slices and 2 seeds | 6.25 mV | 0.80 mV | | | trip (signoff sim, tt) |
| booster cycles after power-up | 3 | 1 | 2 | 1 | startup |
| worst sampler device voltage | 1.98 V | 1.873 V | 1.809 V | 1.950 V | stress |
| RDY after the decision | 100 ps | 146 ps | 192 ps | 118 ps | rdymargin |
| test mode, worst code error | 0 | 0 | 1 | 0 | testconv |
| test mode, worst residue error | 6.25 mV | 4.5 mV | 7.0 mV | 4.8 mV | testconv |
| 80 MS/s worst code error | 1 LSB | 0 | | | convert80 |
| test-mode over look-ahead conversion time | 1.6 | 1.87 | | | speedup |

The residue error is measured against the top-plate charge held at the end of sampling,
less a fitted step per code. At tt and ff the worst firings are on slice 3 at a full-scale
input, late in the conversion. At ss slice 2 has not settled after the d1 = 0 MSB step.

## Known limits

- The cut-off bound of one LSB holds only when the pending decision is the slow one. A late
  d1 just before the cut-off can leave a code 16 LSB away, which needs about 11 ns of
  metastability.
- No figure here is from an extracted layout.
