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
| CLK fall to DONE rise, slowest of 16 code centres | 7.15 ns | 9.52 ns | 5.86 ns | convert bench |
| DONE fall | | | | with the rise of CLK |
| D[5:0] change | | | | at the sixth decision, just ahead of DONE's rise |

D[5:0] holds its code from one sixth decision to the next, so it can be read on DONE's rise
after a short delay or on DONE's fall.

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
by 3.19 mV at tt, 3.38 mV at ss and 2.87 mV at ff, and the span recovers with a time constant
of about 2.2 ns (loop block deck of the model bench, nominal run of each corner). VREFN
takes current back from the DACs, so its source must sink as well as source.

Power at 40 MS/s by source, over 16 conversions (convert bench, `signoff sim` on commit
9ceba00; a negative figure is power returned to the source):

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

@@ROWS@@
## Further converter figures

The project's own rows, from the same CI sign-off run (transistors).

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| analog loop over digital loop | at most 0.7 | {loop_ratio} | settle |
| from a pair's RDY falling to the enable of bit n | at least 50 ps | {enable_margin} | settle |
| from the boosted gates' fall to the first DAC bit that moves | at least 0 ps | {start_margin} | settle |
| conversions whose firings differ from the switching table | 0 | {firing_order} | settle |
| RDY after the decision | at least 100 ps | {rdy_margin} | rdymargin |
| comparator cycles with a wrong, double or missing RDY | 0 | {rdy_errors} | rdymargin |
| worst sampler device voltage, full-scale input jumps | at most 1.98 V | {sampler_stress} | stress |
| wrong or double firings of the two selectors | 0 | {selector_errors} | selector |
| sar_logic bits against the switching table | 0 | {logic_table} | logicsim |
| test mode, worst code error at codes 5, 21, 42 and 58 | 0 | {test_code_error} | testconv |
| test mode, conversions not decided by the selected slice alone | 0 | {test_firing_order} | testconv |
| test mode, worst residue error at a firing | at most 6.25 mV | {test_residue} | testconv |
| test mode, settle path over the longest analog loop | at least 1.5 | {test_settle_ratio} | testconv |
| test mode, from the slice's RDY falling to the enable of the next bit | at least 50 ps | {step_margin} | testconv |
| top-plate drift through a 20 ns precharge | at most 0.5 mV | {comparator_drift} | drift |
| ramp conversions whose DONE never rose | 0 | {unfinished_conversions} | ramp |
| one DAC's own DNL from its units, worst of 10 seeds | at most 0.1 LSB | {dac_dnl} | dacunits |

The residue error is measured against the top-plate charge held at the end of sampling,
less a fitted step per code. The code errors at tt and ff are outward, from the full-scale
spread above; at ff the two outer test-mode codes read one LSB outward.

@@MODEL@@
@@CROSSED@@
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
