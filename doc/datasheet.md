# lasar datasheet

lasar converts a differential input of 1.6 Vppd into a 6-bit code at 40 MS/s. The input is
sampled by a bootstrapped switch pair onto four capacitive DACs, and four StrongArm
comparators decide the bits in look-ahead order, so that each bit takes one comparator
decision and one clock-selector delay. The figures on this page are from transistor-level
simulation in ngspice with the SKY130 models, with the comparator and the clock selector
extracted from their layouts (capacitance only) and the other blocks from their schematics,
unless they are marked as from the real-number model. Each names the bench and the run that
made it.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| sample rate | 40 MS/s normal mode, 20 MS/s test mode |
| CLK | high = track, 25% duty (6.25 ns at 40 MS/s) |
| input common mode | 0.9 V |
| full scale | 1.6 Vppd, LSB 25 mV |
| VREFP - VREFN | 0.894 V, centred on 0.9 V |

The reference span is 0.8 V times (DAC total + top-plate parasitic) / DAC total. With the
extracted comparator the top-plate parasitic is 12.9% of the DAC total at tt, 10.3% at ss
and 16.4% at ff (`dacstep` bench, `signoff sim` at each corner on commit 3180445). It is
mostly the comparator's input capacitance, which does not follow the MIM capacitors' corner,
so full scale moves with it: with the span fixed at 0.894 V (11.75%) full scale is 1.621
Vppd at ss, 1.584 Vppd at tt and 1.537 Vppd at ff. The span keeps code 63 within a full-scale
ramp at ss and every code centre of the convert bench within 1 LSB at ff.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V supply and ground |
| VINP, VINN | input | differential analog input |
| VREFP, VREFN | input | DAC references, decoupled inside by `refcap` |
| CLK | input | sample clock, high = track |
| D[5:0] | output | code, D5 = MSB; set at the sixth decision and held until the next sixth decision |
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

The figure (settle bench at tt, extracted comparator and selector, from the CI sign-off run
of commit 3180445, drawn by `make plots`)
shows the four residues and clocks for an input of -12.5 mV (code 31). Slices 3 and 4 take
their hypotheses at START, comparator 1 decides d1 = 0 and fires slice 4, and from then on
each firing finds its residue already settled.

A conversion cut off by the next track phase does not reach D[5:0], which keep the code of
the conversion before, and DONE does not rise for it: the code registers load only on the
sixth decision.

## Timing

| parameter | tt | ss | ff | condition |
|---|---|---|---|---|
| CLK high (track) | at least 6.25 ns | | | 40 MS/s, 25% duty |
| CLK fall to DONE rise, slowest of 16 code centres | 7.15 ns | 9.52 ns | 5.86 ns | convert bench, CI sign-off run of 0ee2ae8 |
| DONE fall | | | | with the rise of CLK |
| D[5:0] change | | | | at the sixth decision, just ahead of DONE's rise |

D[5:0] holds its code from one sixth decision to the next, so it can be read on DONE's rise
after a short delay or on DONE's fall.

D[5:0] and DONE are specified for a load of at most 10 fF each, the load of the benches.
D0 is the code latch's own node, with no output buffer. With one flip-flop input and 10 fF
of wire on D0, the bit is lost at ss.

## Test mode

With TEST = 1 every bit is decided by the slice that TSEL selects, as a plain serial SAR. The
selector refires that slice a settle delay after its RDY has fallen. `test_ctrl` reads the
code through a request and acknowledge handshake and shifts it out on TDO, one frame per
request. Its DONE side acts on the falling edge of DONE (the next track phase), when D[5:0]
has held the code for the rest of the conversion window. The frame is:

| field | bits | value |
|---|---|---|
| idle | at least 1 | 0 |
| start | 1 | 1 |
| valid | 1 | 1 for a captured code, 0 when the request was not acknowledged within its slot |
| data | 6 | D5 first, 000000 when not valid |

A frame slot is 32 TCK cycles. The request is raised from cycle 8 once the DONE side is idle,
the frame is loaded at the end of the slot, and an unacknowledged request is cancelled
there. The code is captured at the fall of the second DONE after the request, which also
acknowledges it. The acknowledge reaches TCK through two flip-flops, so it counts only when that DONE comes
before the third-last TCK rising edge of the slot, and DONE must come at least twice within 21
TCK cycles of the request. A late acknowledge of a cancelled request is dropped.

## References and supply

VREFP and VREFN must sit at 0.9 V plus and minus half the span of 0.894 V. The benches feed
each through 10 ohm and 1 nH, and VDD through 1 ohm. Inside, `refcap` decouples the
references with about 166 pF (eight nMOS capacitors of 17.5 pF under eight MIM capacitors of
3.2 pF). The largest switching event, d1 = 0, moves three DACs at once. It lowers the span
by 3.18 mV at tt, 3.36 mV at ss and 2.85 mV at ff, and the span recovers with a time constant
of about 2.2 ns (loop block deck of the model bench, nominal run of each corner in the CI
sign-off run of commit 0ee2ae8). VREFN takes current back from the DACs, so its source must
sink as well as source.

Power at 40 MS/s by source, over 16 conversions (convert bench, CI sign-off run of commit
0ee2ae8; a negative figure is power returned to the source):

| source | tt | ss | ff |
|---|---|---|---|
| VDD | 0.892 mW | 0.773 mW | 1.058 mW |
| VREFP | 0.101 mW | 0.121 mW | 0.084 mW |
| VREFN | -0.034 mW | -0.041 mW | -0.028 mW |
| total | 0.959 mW | 0.853 mW | 1.114 mW |

Idle current with CLK held in track after two conversions, averaged over 20 ns of a
transient (`benches/idle.sp`, `signoff sim benches/sim.toml idle` on commit a867559):

| source | tt | ss | ff |
|---|---|---|---|
| VDD | 0.17 uA | 0.07 uA | 10.8 uA |
| VREFP | 0.019 uA | 0.028 uA | 0.012 uA |
| VREFN | -0.021 uA | -0.031 uA | -0.012 uA |

## Block figures

From the block benches run at each corner with `signoff sim` on commit 3180445 (comparator
and dacstep) and from the CI sign-off run of that commit (the others). The comparator is
extracted and loaded as in the core: the sar_logic gates, the selector inputs and the wire
that one slice drives.

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| sampler | track resistance, worst of 0.5 V and 1.3 V input | 168 ohm | 174 ohm | 180 ohm | dacstep |
| sampler | full-scale step to 3 mV | 1.59 ns | 2.02 ns | 1.33 ns | dacstep |
| cdac | MSB step to 6.25 mV | 340 ps | 510 ps | 260 ps | dacstep |
| cdac | top-plate parasitic | 12.9% | 10.3% | 16.4% | dacstep |
| cdac | DAC DNL from unit mismatch, worst of 10 seeds | 0.027 LSB | | | dacunits |
| comparator | CK to RDY at about 1 LSB | 579 ps | 890 ps | 441 ps | comparator |
| comparator | CK to RDY at full scale | 447 ps | 600 ps | 360 ps | comparator |
| comparator | energy per decision, with its loads | 1.08 pJ | 0.95 pJ | 1.27 pJ | comparator |
| comparator | residual kickback | 0.003 mV | 0.000 mV | 0.009 mV | comparator |
| comparator | input capacitance, precharge and evaluate | 29.5 and 58.9 fF | 29.1 and 58.8 fF | 30.0 and 59.2 fF | comparator |
| comparator | offset sigma, 30 seeds | 3.61 mV | | | offset |
| comparator | top-plate drift through 20 ns of precharge | 0.023 mV | 0.188 mV | 0.004 mV | drift |
| clksel | RDY to the fired CK, loaded by a comparator | 379 ps | 493 ps | 315 ps | clkseldelay (`signoff/clksel.toml`) |
| clksel | digital loop (RDY to the same pair's next firing) | 1.09 ns | 1.41 ns | 0.89 ns | selector |
| clksel | test-mode settle delay | 1.47 ns | 1.93 ns | 1.19 ns | selector |
| sar_logic | RDY to DAC bit | 320 ps | 390 ps | 265 ps | logicsim |
| sar_logic | CLK fall to START | 500 ps | 660 ps | 410 ps | logicsim |

The plan's block budgets that are missed: the comparator's offset sigma (2.5 mV, the limit
is 4 mV), its decision time (300 ps at 1 LSB), its energy (60 fJ, here with its loads) and
its evaluate-state input capacitance (35 fF), the selector's logic delay (150 ps plus the
loop rule's delay), and the MSB step at ss (0.5 ns). sar_logic meets its RDY-to-DAC budget
(350 ps at tt, 600 ps at ss).

## Specification rows

From the CI sign-off run of commit 0ee2ae8 (`.ci/run` on a clean clone, which runs
`signoff run -j 8 signoff/lasar.toml`), except the trip point at ss, which is from `make
trip-ss` on commit 994fc40. Transistors means the extracted comparator and clock selector
(capacitance only) with the sampler, the DACs, the reference capacitor and sar_logic from
their schematics.

| row | limit | tt | ss | ff | from | bench |
|---|---|---|---|---|---|---|
| code error at 16 code centres, 40 MS/s | at most 1 LSB | 1 LSB | 0 LSB | 1 LSB | transistors | convert |
| 128-step ramp, missing codes | 0 | 0 | 0 | 0 | transistors | ramp |
| 128-step ramp, falling steps | 0 | 0 | 0 | 0 | transistors | ramp |
| residue error at the firing instant | at most 6.25 mV | 1.87 mV | 1.97 mV | 1.65 mV | transistors | settle |
| comparator offset sigma, 30 seeds, untrimmed | at most 4 mV | 3.61 mV |  |  | transistors | offset |
| power at 40 MS/s | at most 2 mW | 0.96 mW |  |  | transistors | convert |
| test-mode trip point against the comparator's offset, worst of 4 slices and 2 seeds | at most 6.25 mV | 0.35 mV | 0.47 mV |  | transistors | trip |
| SNDR, sine near Nyquist 0.5 dB below full scale | at least 34 dB | 37.46 dB | 37.48 dB | 37.46 dB | model | model |
| DNL, worst of 20 seeds, untrimmed | within 0.75 LSB | 0.41 LSB |  |  | model | model |
| INL, worst of 20 seeds, untrimmed | within 0.75 LSB | 0.41 LSB |  |  | model | model |
| booster cycles after power-up | at most 3 | 1 | 2 | 1 | transistors | startup |
| ramp code transitions, model against transistors | at most 0.5 LSB | 0.50 LSB | 0.50 LSB | 0.50 LSB | model and transistors | ramp |
| test-mode logic bench, failed checks | 0 | 0 |  |  | RTL and model | logic |
| outputs unknown after reset | 0 | 0 |  |  | RTL | logic |
| routing, antenna and DRC violations | 0 | 0 |  |  | routed test_ctrl | flow |
| setup slack, slow and fast corners, 5% derate | at least 0 ns | 3.403 ns |  |  | routed test_ctrl | flow |
| hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.145 ns |  |  | routed test_ctrl | flow |
| code error at 80 MS/s (stretch) | at most 1 LSB | 1 LSB |  |  | transistors | convert80 |
| test-mode over look-ahead conversion time (stretch) | at least 1.6 | 2.47 |  |  | transistors | speedup |

The model rows at ss and ff are from nominal runs, and the 20 mismatch seeds run at tt. The
flow rows give the worse of the slow and fast corners. A ramp transition distance of 0.5
LSB is one step of the 128-step ramp.


## Further converter figures

The project's own rows, from the same CI sign-off run (transistors).

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| analog loop over digital loop | at most 0.7 | 0.635 | 0.732 | 0.590 | settle |
| from a pair's RDY falling to the enable of bit n | at least 50 ps | 444 ps | 595 ps | 353 ps | settle |
| from the boosted gates' fall to the first DAC bit that moves | at least 0 ps | 473 ps | 646 ps | 372 ps | settle |
| conversions whose firings differ from the switching table | 0 | 0 | 0 | 0 | settle |
| RDY after the decision | at least 100 ps | 136 ps | 174 ps | 114 ps | rdymargin |
| comparator cycles with a wrong, double or missing RDY | 0 | 0 | 0 | 0 | rdymargin |
| worst gate-source or gate-drain voltage of any sampler device, full-scale input jumps | at most 1.98 V | 1.873 V | 1.809 V | 1.950 V | stress |
| wrong or double firings of the two selectors | 0 | 0 | 0 | 0 | selector |
| sar_logic bits against the switching table | 0 | 0 | 0 | 0 | logicsim |
| test mode, worst code error at codes 5, 21, 42 and 58 | 0 | 0 LSB | 0 LSB | 1 LSB | testconv |
| test mode, conversions not decided by the selected slice alone | 0 | 0 | 0 | 0 | testconv |
| test mode, worst residue error at a firing | at most 6.25 mV | 0.35 mV | 0.35 mV | 0.35 mV | testconv |
| test mode, settle path over the longest analog loop | at least 1.5 | 2.40 | 2.17 | 2.60 | testconv |
| test mode, from the slice's RDY falling to the enable of the next bit | at least 50 ps | 446 ps | 590 ps | 358 ps | testconv |
| top-plate drift through a 20 ns precharge | at most 0.5 mV | 0.023 mV | 0.188 mV | 0.004 mV | drift |
| ramp conversions whose DONE never rose | 0 | 0 | 0 | 0 | ramp |
| one DAC's own DNL from its units, worst of 10 seeds | at most 0.1 LSB | 0.027 LSB |  |  | dacunits |

Drain-source voltage is not in the sampler row: the off pass devices xpass_p and xpass_n hold
the whole boosted voltage for a short time after each sampling edge, above 1.98 V.

The residue error is measured against the top-plate charge held at the end of sampling,
less a fitted step per code. The code errors at tt and ff are outward, from the full-scale
spread above; at ff the two outer test-mode codes read one LSB outward.

## Model

The real-number SystemVerilog model (`model/`, manual in `doc/model.md`) converts with the
residue equation of each DAC from its own unit capacitors, its top-plate parasitic and the
reference droop, and decides with each comparator's offset, a seeded noise sample and the
delay law. The `model` bench takes every parameter from block decks of the same netlists at
the corner and seed that it runs at. The nominal parameters of the CI sign-off run of commit
0ee2ae8 were:

| parameter | tt | ss | ff |
|---|---|---|---|
| offsets of comparators 1 to 4 | 0.075 / 0.075 / 0.075 / 0.075 mV | -0.072 / -0.072 / -0.072 / 0.072 mV | -0.046 / -0.046 / -0.046 / -0.046 mV |
| comparator input noise (.noise estimate) | 0.30 mV rms | 0.21 mV rms | 0.34 mV rms |
| decision time at 25 mV (t0) | 568 ps | 885 ps | 471 ps |
| regeneration time constant (tau) | 36.7 ps | 80.7 ps | 19.2 ps |
| sampled kT/C noise, differential | 145 uV rms | 116 uV rms | 175 uV rms |
| track time constant | 210 ps | 277 ps | 194 ps |
| mean unit capacitor | 5.36 fF | 6.69 fF | 4.24 fF |
| top-plate parasitic of DAC 1 (p side), share of its units | 12.4% | 10.1% | 16.2% |
| full scale | 1.559 Vppd | 1.596 Vppd | 1.504 Vppd |
| span droop of the d1 = 0 step | 3.18 mV | 3.36 mV | 2.85 mV |
| its recovery time constant | 2.26 ns | 2.23 ns | 2.25 ns |
| selector delay | 362 ps | 456 ps | 313 ps |
| analog loop (RDY to a residue within 6.25 mV) | 628 ps | 876 ps | 496 ps |
| CLK fall to the first firing | 862 ps | 1126 ps | 722 ps |
| test-mode RDY to the next firing | 2.27 ns | 2.99 ns | 1.87 ns |

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| SNDR, nominal | at least 34 dB | 37.46 dB | 37.48 dB | 37.46 dB |
| worst DNL, nominal | within 0.75 LSB | 0.05 LSB | 0.06 LSB | 0.04 LSB |
| worst INL, nominal | within 0.75 LSB | 0.05 LSB | 0.03 LSB | 0.05 LSB |

Over the 20 mismatch seeds at tt the worst DNL is 0.41 LSB (seed 4) and the worst INL
0.41 LSB (seed 4), and the lowest SNDR is 36.32 dB (seed 6). The transfer curve and the
spectrum of the seed with the worst DNL (model, CI sign-off run of commit 0ee2ae8, drawn by
`scripts/plot_model.py`):

![transfer curve, DNL and INL](transfer.png)
![spectrum](spectrum.png)

The model's full scale, from the MSB step of the DAC deck with the comparators in
precharge, is about 1.6% narrower at tt than the one that the transistor ramp shows, so the
model reads the codes near plus and minus 0.4 V one ramp step outward. That is the 0.5 LSB of
`model_agreement` at every corner.


## Crossed corners

`make crossed` runs the shortest bench of each block once, outside CI, at the crossings that
the specification's ranges allow beside the locked corners (`benches/crossed.toml`): ff at
1.71 V and 85 C with passives low (ff_lowv), ss at 1.71 V and -40 C with passives low
(ss_rclow), and ff at 1.89 V and 85 C with passives high (ff_rchigh). The run of commit
e268903 (schematic of sampler, cdac, refcap and sar_logic, extracted comparator and
selector) met every row there:

| bench and row | ff_lowv | ss_rclow | ff_rchigh |
|---|---|---|---|
| convert: worst code error (function rows, at most 1 LSB) | 1 LSB | 1 LSB | 0 LSB |
| convert: power (at most 2 mW) | 0.90 mW | 0.82 mW | 1.14 mW |
| startup: booster cycles (at most 3) | 1 | 2 | 1 |
| rdymargin: RDY after the decision (at least 100 ps) | 131 ps | 174 ps | 114 ps |
| rdymargin: RDY errors (0) | 0 | 0 | 0 |
| stress: worst gate-source or gate-drain voltage of any sampler device (at most 1.98 V) | 1.772 V | 1.809 V | 1.950 V |
| selector: wrong or double firings (0) | 0 | 0 | 0 |
| logicsim: table errors (0) | 0 | 0 | 0 |
| dacstep: top-plate parasitic of the DAC | 16.4% | 16.3% | 10.4% |
| dacstep: MSB step to 6.25 mV | 300 ps | 450 ps | 300 ps |

Nothing failed at the crossings. The passives decide the top-plate parasitic's share of the
DAC (16.3% at ss with low passives), so full scale follows the cap corner rather than the
transistors (design notes, Whole converter).

## Layout

The comparator (520 um2) and the clock selector (1,093 um2) are drawn by Magic Tcl scripts
from the kit's device generators, with the comparator's input pair as a cross-quad. Both are
clean in Magic's DRC and the kit's KLayout deck and match their schematics in LVS (CI
sign-off run of commit 0ee2ae8). The other blocks are not drawn.

![comparator layout](comparator.png)
![clock selector layout](clksel.png)

## Known limits

- At ss the d1 = 0 step's analog loop is 0.73 of the digital loop, above the plan's 0.7.
  Its residue still settles to within 2 mV before every firing (settle bench).
- Full scale moves with the top-plate parasitic: 1.621, 1.584 and 1.537 Vppd at ss, tt
  and ff with the fixed span, so codes near the ends read one LSB outward at ff.
- A conversion that the next track phase cuts off leaves the previous code on D[5:0] and
  raises no DONE. At 40 MS/s that needs more than 9 ns of extra decision time at ss, where
  the slowest conversion of the convert bench ends 9.5 ns after CLK falls.
- The sampler, the DACs, the reference capacitor and sar_logic are not drawn; their figures
  are from the schematics, with estimated wire loads between blocks.

