# Design notes

Each design failure met while building the converter, with its cause and fix. Figures are
from schematic simulation unless a note says extracted.

## Sampler

- **Boot capacitor wired with its gate on the low plate.** The NMOS capacitor's port order
  was slipped, so the boost collapsed to about 1 V and the top plates never reached 1.3 V.
  The gate now sits on the high plate.
- **PMOS charger gated by the boosted node.** Its gate fell while the high plate still sat at
  Vin + VDD, which put 2.1 to 2.3 V on its oxide at the start of hold. The chargers are now
  NMOS devices on a pumped gate about 1.4 V above VDD.
- **Charge pump with no start path.** From the operating point it took two cycles to start.
  Diode-connected start devices were added.
- **Low plate below ground at track start.** At ff the gate's first charge was drawn through a
  weak reset, the low plate dipped to -0.07 V and the reset and kick devices saw 2.03 to
  2.06 V. The reset was widened to 10 um and held on the delayed clock, the delayed-clock
  inverter was made faster, the pass device smaller, and the kick device moved to the raw
  clock.
- **Gate precharge from VDD through a CLK-gated NFET.** CLK falls before the gate does, so that
  device saw 3.0 V. The precharge was removed.
- **Track resistance of 210 ohm with 5 um switches.** The switches were widened to 6 um.

## Logic

- **Decision captured wrongly with 300 ps from OUTP to RDY.** A four-input mux on the
  decision path took about 350 ps. Two inverting two-input muxes replace it.
- **Trial bits two gate levels behind the known flag.** Preset muxes sat between K and the
  DAC bit. Hold gates (K or not TEST) now feed one and-or gate per bit.
- **Slow falling MSB trial bit (310 ps).** An or2 drove it. A nand2b with K1 on its fast input
  replaces it.
- **dlygate4sd3_1 stops ngspice at ss.** Its hvt PMOS bin (l = 0.5 um) fails the model's
  parameter check at -40 C, which is fatal. clkdlybuf4s50_1 is used for the START delay
  and for DONE.
- **test_ctrl could capture d6 late.** DONE (K6) and d6 changed on the same clock edge. DONE
  then passed a delay cell (superseded by the code clock below).
- **Analog loop longer than the digital loop.** RDY reached a DAC bit through a pulse
  generator, an OR of the four RDYs and flops clocked from it, 1.0 ns at tt and 1.4 ns at ss.
  sar_logic was rebuilt with the pointer bypassed. Each DAC bit is one set/reset stage written
  from the deciding slice's OUTP or OUTN qualified by its RDY, and the flags, pointer and
  code registers are off that path (335 ps at tt and 440 ps at ss from RDY to the bit).
- **Pointer stepped by a flop clocked from an OR of the RDYs.** It stepped about 1 ns late,
  so the next decision was written into the previous bit. Each pair now has its own flag
  chain, clocked when that pair's RDYs fall.
- **Trial writes through two gates and a three-high stack.** They took 390 to 430 ps at tt.
  Trials now come straight from RDY, with set-dominant stages for the hypothesis-0 DAC.
- **START pulse too short to write DAC3 and DAC4.** It came from clkdlybuf4s15. It now comes
  from clkdlybuf4s50.
- **Unselected DAC lost its MSB in test mode.** The weight-1 stages are reset-dominant, and a
  reset shared between slices cleared them. Each slice has its own weight-1 reset.
- **DAC4's START write missed at ss.** The track release of each DAC came from a nor4 with
  four PMOS in series and rose about 800 ps after CLK fell, after the START pulse. It is now
  an o21a that rises ahead of START.
- **Look-ahead trial enable late when RDY falls late.** An and-or gate after the enable
  delayed the trial writes to 360 ps. It is now an inverting gate into an o21a.
- **1,320 MOSFETs in kit cells.** The bypassed logic in sky130_fd_sc_hd took 111 cells, so
  the core would have held about 2,130 MOSFETs and cost about 28 s of CPU per conversion.
  sar_logic was rewritten in hand-sized transistors (746, one delay cell kept): a five-flop
  thermometer pointer, one set/reset stage per DAC bit with shared feedback where both DACs
  of a pair take the same writes, and six code flops.
- **DONE 1.5 ns after the last decision.** DONE waited for the pair-B flag, which steps when
  d6's RDY falls, and a delay cell. At ss the conversions then never showed DONE inside the
  window. The code flops and the DONE flop now share a clock that rises with d6's RDY and
  ends when DONE rises, which gives DONE about 0.5 ns after d6's RDY at tt.
- **Latches that could not be written at ss.** With 1 um keepers a code flop's slave held at
  0.6 V at -40 C, because the pfet path writing a one is weaker than the keeper's nfet. The
  slaves have clocked feedback, and the pulse-clocked masters have no keeper.
- **Trial bit held past its clear.** DAC3's weight-3 trial is set while d2's RDY is high and
  cleared by d3, whose RDY rose before d2's fell. The four trial stages take the clear in
  their output gate, so a clear wins.
- **Code captured at the end of d4 at ss.** The ready signal of the decision gates fell after
  the pointer had opened the bit-6 window. The pointer clocks, the set path's ready and the
  code clock now come from the same pair NOR.
- **Q0 lost after DONE.** Q0's input falls with d6's RDY, two gates before the code clock
  fell. The code clock now ends when DONE rises.
- **RDY to DAC bit of 435 ps with a realistic RDY drive.** Cell-like sizing cost about 80 ps
  per level. The gates are skewed toward their critical edge, which gives 320 ps.

- **test_ctrl loaded the code on the edge at which D settles.** The DONE side captured D on
  DONE's rise, and D settles with that edge, so the routed block missed setup by 0.60 ns at
  the slow corner (flow bench, 0.66 ns of setup in the edfxtp flop and 0.22 ns of input
  buffer inside a 0.50 ns clock tree). The DONE side now takes DONE's fall, the next track
  phase, when D has held for the rest of the conversion window (setup slack 3.40 ns at the
  slow corner, hold 0.146 ns at the fast one, `signoff sim signoff/lasar.toml flow`).

## Comparator

- **Hysteresis of 1.8 mV.** The latch devices driven by the StrongArm nodes sat at the top of
  their stacks, so their load changed with the held decision. They were moved to the bottom
  and output inverters were added, which left 0.48 mV.
- **Latch settling of about 300 ps.** 0.42 um pull-ups charged the OUTP and OUTN loads
  directly. Output inverters now isolate the latch, whose pull-ups are 0.84 um.
- **Decision of 965 ps in the first cut.** A long-L delay chain and NOR3 stacks sat in the RDY
  path. It is now NAND3 and NAND2 with one L = 0.25 um stage.
- **RDY margin of 101.5 ps at ff.** The first delay stage was lengthened to L = 0.25 um, which
  gives 118 ps.
- **Top plate drifted 38 mV in 20 ns of precharge (59 mV at ss).** The drift bench shows the
  cause. The tail floated in precharge and crept from 0.69 V to 1.03 V in subthreshold after
  each decision, so the input channels faded slowly and a plate at 1.6 V followed by 30 mV.
  The tail is now precharged to VDD with dp and dn, so the input pair is off while the top
  plates float. The drift is 0.01 mV at tt and 0.02 mV at ss. The precharge-state input
  capacitance rose from 2.7 to 14.4 fF.
- **Layout offset of -6.9 mV (extracted).** xp and xn ran in different routing channels and
  coupled unequally to VDD and to the falling tail. They now share mirrored tracks and lp and
  ln run as a twisted pair, which leaves -1.7 mV.
- **Extracted drift of 0.51 mV at ss.** The drawn tail and dp wiring slowed the precharge past
  0.5 ns. The precharge devices were widened.
- **Extracted offset sigma of 4.34 mV.** The 1.5/0.15 um latch nfets carry about as much
  offset to the input as the input pair. Each is now two 2 um devices, which gives 2.99 mV.
- **Drawn comparator 1.8 times slower than its schematic.** The first layout was one row with
  channel routing (about 150 fF of wiring), and the NAND RS latch put OUTN three gates after
  the StrongArm's decision. The decision at 25 mV took 1,177 ps at tt extracted, so six
  decisions at ss did not fit the conversion window. The input pair went to L = 0.25 um with
  W doubled (same W*L, so the same offset and gate area), the tail was widened, each output is
  now driven from both StrongArm sides with a keeper in place of the latch, and the cell was
  redrawn in five rows around the cross-quad. It decides in 567 ps at tt and 876 ps at ss
  extracted.
- **Outputs pulled near balance.** With the first output inverter the trip point of xp and
  xn sat above mid-rail, so near balance their shared fall pulled both outputs, and RDY came
  only 83 ps after an output at ff. The inverter was resized (5.2/2.52 um).
- **Falling output not covered by RDY.** The completion gate checks only the rising output,
  and the heavier falling one settled late (102 ps of margin at ff). Its pull-down was
  widened, which gives 108 ps extracted at ff.
- **Precharge too slow at ss after the redraw.** 0.5 ns after CK fell xp was still rising and
  a plate at 1.6 V moved 1.17 mV. The precharge pfets were widened (0.19 mV).
- **Offset bench's 5 ps step cap.** It set the cost of every mismatch sample (23 s of CPU).
  At 50 ps no seed's offset moved by more than 0.06 mV and a sample costs 6 s.

## Clock selector

- **START pulse lost at the shortest selector delay.** Its width came from the adjustable
  delay chain. It now uses fixed L = 0.5 um inverters.
- **Missed refire in test mode at ff.** The set pulse was about 60 ps wide and reached only
  0.25 V. The pulse-width stages were given fixed lengths (now one at L = 0.15 um and two at
  0.35 um), so the pulse swings fully.
- **Local-interconnect spacing at the gate contacts (layout).** Vertical pads next to the
  diffusion contacts gave 584 spacing errors. The pads are horizontal and alternate between
  two heights.
- **Extracted delay of 833 ps at tt against 435 ps on the schematic.** Every connection went
  up to a metal2 trunk between rows, which put 2 to 7 fF on nodes with 2 to 3 fF of gate
  load. Direct metal1 links between neighbours and a metal2 track under each row brought it
  to 596 ps.
- **A changed decision fired 50 to 70 ps later than a repeated one (extracted).** The decision
  steering sat in another row from the set gate. It now sits beside it.
- **Conversions unfinished at ss with the drawn cells.** The extracted selector took 596 ps at
  tt and 802 ps at ss, and with the first drawn comparator six decisions took 16.5 ns of the
  18.75 ns window at ss, while the analog loop needed only a third of the digital loop. The
  delay chain was cut from four stages to two, the set gate now drives CK directly with CK as
  its own latch node, and the CK driver was widened for the drawn comparator's load, which
  gives 340 ps at tt and 443 ps at ss extracted.
- **Extracted delay 30% above the schematic after the cut.** Even a short link carries about
  1 fF, close to a minimum gate's load. The dx and set nfets, the lx pfets and cx2 were
  widened.
- **Start delay 85 ps longer than a selector delay.** spx crossed both rows on a 9 fF riser.
  It was placed beside lx and its nfets widened, which gives 364 ps against 340 ps.
- **Test-mode settle delay too short at ss after the cut.** It fell to 1.65 ns against the
  1.8 ns that 1.5 times the analog loop needs. lset went from 0.35 to 0.45 um (1.95 ns).
- **CK shorted to VSS in the redrawn layout.** A rail contact on metal1 sat under the output
  strap of the CK fingers. The hold fingers now come first.

- **Selector delay 560 ps at ss (extracted) after the comparator's speed round.** A changed
  decision reached the delay chain through OUTPa, its inverter and the ea gate, and OUTPa now
  settles only about 100 ps before RDYa at ss, so that path set the delay. The ea to fb
  pull-ups went from 1.26 to 1.75 um and the OUTP inverters' nfets from 0.42 to 0.84 um:
  315, 379 and 493 ps at ff, tt and ss (signoff run of clksel, extracted).
- **Runt clock and a stalled conversion at ss (whole core, extracted cells).** The set pulse
  was gated by gox, which rises only when the fired slice's RDY has fallen. At ss RDY4 fell
  while the pulse was on, gox rose slowly through three series pfets, and CK4 reached 0.96 V
  for 200 ps: the comparator neither decided nor was held, and the conversion stopped
  (settle bench, conversion 0 at ss; convert bench, conversion 14 at ss). cx1 is now a nand
  of the request and gox, so the delay, and the whole pulse after it, starts only once the
  slice is enabled. No conversion stalls at ss since (convert and settle runs at ss).

## Whole converter

- **Conversions that never ended.** In the first run of the whole core the register clock, an
  or4 of the four RDY levels, stayed high from one decision into the next. RDY falls only
  after its slice has precharged, about 0.75 ns after it rose, and the next slice's RDY came
  0.45 ns later, while the or4 took 0.45 ns to fall. The pointer missed a step, so DONE never
  rose and the slices kept firing. Each RDY now makes its own clock pulse from its rising
  edge (an early and a late delayed copy into an and2b), and the pulses are ORed.
- **Garbage first sample.** The operating point leaves the boot capacitors empty and the top
  plates near ground, so the first conversion of a run sampled a wrong input. Every
  conversion bench now starts with three short clock cycles that pump the boosters up; they
  are not recorded.
- **Residue error that grows with conversion time.** With the selector delay raised from
  L = 0.15 um to 0.25 um (about 300 ps more per bit) the worst residue error at tt rose from
  5.9 mV to 9.7 mV instead of falling. The worst firings were all on slice 3 at a full-scale
  input, late in the conversion. The drift bench later showed the cause in the comparator
  (the floating tail, under Comparator). With the tail precharged, the new sar_logic and the
  extracted comparator and selector, the settle bench's worst residue error at tt is
  1.25 mV.
- **Residue not settled at ss.** In the settle bench at ss, slice 2 fires for d3 with its
  residue 69 mV away from its final value after the d1 = 0 MSB step. RDY to the DAC bit takes
  1.4 ns at ss and the MSB step 0.6 ns more, against a digital loop of 1.8 ns, so the 0.7
  rule of the loops is broken. The codes still come out right at code centres. A longer
  selector delay settles it but lengthens every conversion and raised the drift error above.
  The pointer bypass in sar_logic (under Logic) and the DAC rounds below brought the worst
  residue error to 1.8, 2.0 and 1.6 mV at tt, ss and ff (settle runs, extracted comparator
  and selector).
- **Analog loop longer than 0.7 of the digital loop after the comparator's speed round.** The
  faster comparator shortened the digital loop to 1.10 ns at tt and 1.41 ns at ss, and the
  d1 = 0 step (MSB down, weights 16 and 8 up) took 0.81 ns at tt (ratio 0.73). Its residue
  first swung the wrong way, because the weight-8 and weight-4 drivers, two stages from
  their bit, moved before the three-stage MSB, and then crept in behind the slowest bit.
  - Doubling the weight-32 and weight-16 drivers and their gate stages alone made it worse
    (0.82 at tt, 0.99 at ss): the MSB then overshot and weight 8 trailed it.
  - Giving weights 8 to 2 the MSB's 0.625 um per unit brought the ratio to 0.65 at tt, 0.58
    at ff and 0.76 at ss, with residue errors under 2 mV at every corner (settle runs).
  - On a step bench at ss (d1 = 0 step on one DAC from ideal bit edges) the weight-8 gate
    came through its 0.42 um transmission gate in 0.4 ns. Doubling the split stage of
    weights 8 to 1 cut the step from 515 to 455 ps; doubling every stage of the chain gave
    415 ps, and doubling the drivers alone 615 ps, because their gates then slewed slower.

- **Loop ratio 0.73 at ss after three rounds (best figure; `loop_ratio` stays open at ss).**
  The analog loop at ss is the d1 = 0 step: 0.42 ns from RDY to the DAC bits in sar_logic
  (the specification's budget is 0.6 ns) and 0.62 ns from the bits to a residue within
  6.25 mV, against a digital loop of 1.41 ns. Attempt 1 doubled the two top drivers (0.99),
  attempt 2 gave every weight the MSB's time constant (0.76), attempt 3 doubled the split
  stage of weights 8 to 1 (0.74; settle runs, extracted comparator and selector; 0.732 in the
  CI run of commit 3180445 with the final span). tt and ff are at 0.64 and 0.59 there. On the step bench no driver or gate-stage size brought the step
  below 0.41 ns at ss: with the gates settled the bottom plates still ramp for about 0.4 ns,
  because a driver whose gate swings from rail to rail while its source sits on a reference
  is off in both halves for the middle 0.4 V of its gate's swing, and each bit's bottom
  plate follows the floating top plate there. The selector delay could carry the rest
  (about 40 ps more at ss), but it is held to 500 ps at ss and stands at 493 ps. What is
  left is a driver with a make-before-break gate pair or a faster sar_logic output stage.
- **Gain over corners from a fixed reference span (best figures; `test_code_error` stays open
  at ff).** The top-plate parasitic is mostly the comparator's input capacitance, which does
  not follow the MIM corner, so it is 10.3%, 12.9% and 16.4% of the DAC at ss, tt and ff
  (dacstep bench, extracted comparator) and full scale moves by about 5% between ss and ff.
  With the span taken from the ss parasitic (0.883 V) test mode read codes 5 and 58 one
  LSB off at tt and ff, and the convert bench was 2 LSB off at ff. With the span at 11.75%
  (0.894 V) the convert bench is within 1 LSB at every corner and test mode is exact at tt
  and ss but one LSB off at ff on codes 5 and 58. With 12.9% (0.903 V, testconv at ff) the
  same two codes stay one LSB off. Any span that keeps code 63 within a full-scale ramp at
  ss (at most 12.97%) leaves codes 5 and 58 off at ff, which would need about 14%. Closing
  it needs a parasitic that spreads less: a smaller comparator input capacitance, which the
  offset limit bounds, or larger DAC units.

## Model

- **Offset search from a wrong bracket.** The comparator block deck built its bracket with
  `compose low values -20e-3 ...`, which ngspice reads as one difference, so the search
  started from -80 mV and a comparator whose offset is -5.8 mV read -15 mV (seed 4 at tt),
  which took that seed's model DNL to 0.78 LSB. The bracket is now built from vectors, and
  the run stops when a comparator does not decide both ways inside it.
- **A StrongArm has no operating point to take noise at.** With CK high the dc solution is
  latched, and .noise there gives nonsense. The noise deck holds the first-stage drains and
  the latch nodes near the supply through 500 ohm, where the input pair integrates, and the
  model takes the input-referred density at 1 GHz over the noise bandwidth of a window as
  long as the integration time (0.29 mV at tt). This is a .noise estimate.
- **Parasitic follows the time step.** The MSB step on the floating top plates read 0.398143,
  0.398034, 0.397918 and 0.397579 V at maximum steps of 5, 10, 20 and 50 ps (trapezoidal and
  gear alike), which moves the model's full scale by at most 0.17%. The DAC deck runs at
  20 ps (0.03 LSB at full scale from the 5 ps figure), the timing decks at 50 ps, where the
  selector delay moved by 5% and the loop delay by 1% from 10 ps.
- **Selector deck without a value in two mismatch seeds.** The deck's deciding comparator
  took 5 mV inputs, as the clock selector's own bench does on a nominal comparator. In the
  first CI run with the model (commit a0fb1f4) seeds 2 and 15 had an offset beyond 5 mV, the
  comparator decided 1 where the deck expected 0, and the deck found no clock to time, so
  `model_dnl` and `model_inl` had no value for those seeds. The deciding comparator now gets
  25 mV.
- **Model bench CPU (three rounds).** The first cut took about 185 s of CPU per run (five
  decks), and the sign-off runs the bench 23 times, 20 more for the planted DAC fault and
  three times more inside the ramp. Round 1 fitted the delay law to the offset search's own
  decisions, which removed four transients (comparator deck 50 to 24 s at tt). Round 2 took
  the timing decks at 50 ps steps over shorter windows (selector 32 to 9 s, loop 35 to 15 s,
  DAC 31 to 19 s at 20 ps). Round 3 cut the offset search from nine steps to eight. A run
  costs about 75 s at tt, so the model and its fault add about 55 minutes of CPU to CI.

## Benches

- **Runs killed for memory.** One ngspice run with the SKY130 models takes close to 2 GB.
  The first whole sign-off run started 24 ramp segments at once and the kernel killed some
  of them, and other runs passed their 30-minute limit. The command benches now take their
  runs from a pool of slots sized by the machine's memory, signoff runs four at a time, and
  the long benches have a 150-minute limit.
- **Trip bisection read the wrong bit.** Each step read OUTP at the end of the step, but the
  slice goes on to later bits within the step, so every step read a later decision and the
  search ran to the end of its range. The step now reads d1 from the D5 output.

- **CI 1.4 minutes over its 45 minutes.** The first whole run with the extracted cells on a
  clean clone took 46.4 minutes and 262 minutes of CPU. The sign-off of lasar took 37.5
  minutes although its runs hold about 32 minutes of the 8 cores, because signoff starts
  runs in row order and the three test-mode runs (10 minutes each) started 25 minutes in
  and ended last; the planted fault's rerun of the convert bench adds 8 minutes on one core.
  The rows of the longest benches now come first, and the next clean-clone run (commit
  64f9c7b) took 39.0 minutes and 256 minutes of CPU, with the sign-off of lasar at 31.4.
- **CPU per conversion above 20 s in CI only.** The convert bench at tt printed 14.8 s per
  conversion with seven runs on the eight cores, but 21.3 and 20.3 s in the two CI runs,
  where the ramp's and the trip bench's own runs beside signoff's put up to 13 ngspice runs
  on the eight cores. The figure is CPU time, which grows when runs share cores. Fewer
  slots for the command benches would keep the cores unshared but would make the ramp the
  whole run's critical path, so the slots stay and the README gives the figures. A third
  CI run (commit 02a9d8a, same circuits and figures) took 32.3 minutes, 199 minutes of CPU
  and 12.2 s per conversion, so the figure also follows how loaded the machine is.

- **CI with the model, the logic bench and the flow.** The first clean-clone run with them
  (commit a0fb1f4) took 53.1 minutes and 357 minutes of CPU and failed, because the selector
  deck gave no value on two mismatch seeds (Model). The next (commit 9c5b6ac) passed in 52.8
  minutes and 358 minutes of CPU, and the run of commit 0ee2ae8 in 48.9
  minutes and 330 minutes of CPU. The run of commit 673c7d1 (same circuits and figures)
  took 31.9 minutes and 212 minutes of CPU at 12.9 s per conversion against 21.4 s, so the
  total follows the host as much as the benches. In the run of 0ee2ae8 the ramp took
  about 140 minutes of CPU at its three corners and the model bench with its planted DAC
  fault about 50, so that total stayed above the budget of about 240 minutes after the three
  rounds on the model bench (Model); `ci_cpu` in `signoff/pending` holds the figure. The wall
  time stays under the 60 minutes because the model's short runs fill the cores beside the
  ramp, and the test-mode runs, which start only once the ramp has ended, finish last.

## Integrator settings

The first circuit's figures were taken with ngspice's default trapezoidal rule at reltol
1e-3, which puts a charge error on the floating top plates. One convergence run at tt
(schematic, first circuit, `signoff sim` with the options below in the configuration) set the
integrator for every transient bench. The reference is gear at reltol 1e-4. A setting is
taken for a bench when its codes equal the reference's and its figures lie within a tenth of
their limits of it.

| bench | trapezoidal, reltol 1e-3 | gear, reltol 2e-3 | gear, reltol 1e-3 | trapezoidal, reltol 1e-4 | gear, reltol 1e-4 (reference) |
|---|---|---|---|---|---|
| settle, worst residue error | 9.48 mV | 5.31 mV | 4.83 mV | 4.67 mV | 4.69 mV |
| settle, timepoints | 2,355 | 2,630 | 3,793 | 7,748 | 11,235 |
| testconv, worst residue error | 4.53 mV | | 2.61 mV | | 2.56 mV |
| convert, codes and power | same codes, 0.603 mW | | same codes, 0.604 mW | | 0.601 mW |
| ramp segments 0 and 7, codes that differ from the reference | 1 and 1 | 2 and 4 | 1 and 1 | | |

The trapezoidal rule with trtol 1 gave 4.70 mV on the settle bench, but in 6,534 timepoints.

- settle and testconv run with `method=gear` at the default reltol, which moves their
  residue errors by 0.14 and 0.05 mV against the 0.625 mV tolerance. Gear at reltol 2e-3
  came within 0.62 mV on the settle bench, too close to the tolerance to stand.
- convert, convert80, shortramp and speedup keep the default trapezoidal rule, because their
  codes are identical to the reference and the power lies 0.003 mW from it.
- No setting short of the reference gives the ramp's codes exactly. In segments 0 and 7
  every cheaper setting flips one or more codes at steps that lie within about 1 mV of a
  code transition, in both directions, so the flips follow where the transitions happen to
  fall rather than a charge error. The ramp runs with gear at the default reltol, like the
  other benches that judge residues near the ends of the range, and a reference ramp at
  reltol 1e-4 costs about 1,050 s of CPU per segment against 440 s. The ramp rows
  (missing codes, falling steps) were 0 in every setting, and the trip bench, which reads
  millivolts on floating top plates, runs with gear as well.
- The ramp comparison was repeated on the rebuilt core (new sar_logic, extracted comparator
  and selector, tt): the trapezoidal rule at the default reltol gave exactly the codes of
  gear at reltol 1e-4 in segments 0 and 7 (16 conversions each), in 310 and 300 s of CPU
  against 1,004 and 936 s, so the ramp now runs with the trapezoidal rule.

The run was repeated on the settle bench after the sar_logic rebuild and the drift fix
(extracted comparator and selector, tt). The reference gave 1.19 mV of residue error and a
loop ratio of 0.346. Gear at the default reltol gave 1.25 mV and 0.327 in 4,203 timepoints.
The trapezoidal rule gave 1.12 mV but 0.479 in 2,343 timepoints, because it lets the
switching glitch of a DAC whose bits move in opposite directions recover about 0.3 ns later,
so the settle bench keeps gear.
