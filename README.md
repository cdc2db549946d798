# lasar

lasar is one channel of a 6-bit, 40 MS/s asynchronous SAR ADC in SKY130 (nfet_01v8 and
pfet_01v8 at 1.8 V) for the eye and equalizer monitor of a wireline receiver. It uses
look-ahead prediction. Four DAC and comparator slices work in two pairs, and while one slice
decides bit n, both slices of the other pair already hold the two possible residues for bit
n+1. DAC settling and SAR logic are therefore hidden behind comparator decisions, and each
bit costs one comparator decision and one clock-selector delay. A test mode routes every bit
through one pin-selected slice as a plain serial SAR and shifts the codes out on TDO, so a
production tester can find each slice's trip point.

```
 VINP,VINN --> sampler (bootstrapped, one booster per side, 4 switches per side)
                  |TOP1   |TOP2   |TOP3   |TOP4
 VREFP,VREFN --> cdac1    cdac2    cdac3    cdac4 <--- B1..B4[5:0] --- sar_logic
 (+ refcap)       |        |        |        |                 ^ OUTP1..4, OUTN1..4, RDY1..4
                comp1    comp2    comp3    comp4 ------------------------+
                 pair A (hyp 1, 0)  pair B (hyp 1, 0)
            clksel_ab: decision of pair A -> CK3 | CK4    (STARTB, STOPB)
            clksel_ba: decision of pair B -> CK1 | CK2    (START, STOP)
 CLK (high = track) --> sampler, sar_logic, clksel           D[5:0], DONE --> outputs
 lasar_core = all of the above
 lasar = lasar_core + test_ctrl: TEST, TSEL[1:0], TCK, RST_N --> TS1..4, TDO
```

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 0ee2ae8 with an
empty HOME (`make test`, which runs `signoff run -j 8` on the three configurations), unless
its row names another run. The run ended SIGNOFF PASS for `signoff/comparator.toml` and
`signoff/clksel.toml` and SIGNOFF OPEN for `signoff/lasar.toml`, whose open rows are all
listed in `signoff/pending`. A figure marked transistors is from ngspice with the comparator
and the clock selector extracted from their layouts (capacitance only) and the sampler, the
DACs, the reference capacitor and sar_logic from their schematics. A figure marked model is
from the real-number SystemVerilog model, whose parameters come from block simulations of
the same netlists at the same corner and seed.

| row | limit | tt | ss | ff | from | status |
|---|---|---|---|---|---|---|
| function_typical (convert) | at most 1 LSB | 1 LSB |  |  | transistors | met |
| function_corners (convert) | at most 1 LSB | 1 LSB | 0 LSB | 1 LSB | transistors | met |
| power (convert) | at most 2 mW | 0.96 mW |  |  | transistors | met |
| ramp_missing_codes (ramp) | 0 codes | 0 | 0 | 0 | transistors | met |
| ramp_nonmonotonic (ramp) | 0 steps | 0 | 0 | 0 | transistors | met |
| dac_settling (settle) | at most 6.25 mV | 1.87 mV | 1.97 mV | 1.65 mV | transistors | met |
| comparator_offset_sigma (offset, 30 seeds) | at most 4 mV | 3.61 mV |  |  | transistors | met |
| trip_point (trip, 2 seeds, worst slice) | at most 6.25 mV | 0.35 mV | 0.47 mV (make trip-ss) | | transistors | met |
| bootstrap_startup (startup) | at most 3 cycles | 1 | 2 | 1 | transistors | met |
| model_sndr (model) | at least 34 dB | 37.46 dB | 37.48 dB | 37.46 dB | model | met |
| model_dnl (model, 20 seeds, worst) | at most 0.75 LSB | 0.41 LSB |  |  | model | met |
| model_inl (model, 20 seeds, worst) | at most 0.75 LSB | 0.41 LSB |  |  | model | met |
| model_agreement (ramp) | at most 0.5 LSB | 0.50 LSB | 0.50 LSB | 0.50 LSB | model against transistors | met |
| logic_bench (logic) | 0 checks | 0 |  |  | RTL around the model | met |
| logic_reset (logic) | 0 outputs | 0 |  |  | RTL | met |
| flow_violations (flow) | 0 | 0 |  |  | routed test_ctrl | met |
| flow_setup_slack (flow, slow and fast corners) | at least 0 ns | 3.403 ns |  |  | routed test_ctrl | met |
| flow_hold_slack (flow, slow and fast corners) | at least 0 ns | 0.145 ns |  |  | routed test_ctrl | met |
| rate_80msps (convert80, stretch) | at most 1 LSB | 1 LSB |  |  | transistors | met |
| lookahead_speedup (speedup, stretch) | at least 1.6 | 2.47 |  |  | transistors | met |

The model rows at ss and ff are from nominal runs; the 20 mismatch seeds of `model_dnl` and
`model_inl` run at tt. A transition distance of 0.5 LSB is one step of the 128-step ramp.
The flow figures are the worse of the slow and fast corners.

The project's own rows cover the faults found in review of the plan (`doc/design_review.rst`).

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| rdy_margin (rdymargin) | at least 100 ps | 136 ps | 174 ps | 114 ps | met |
| rdy_errors (rdymargin) | 0 cycles | 0 | 0 | 0 | met |
| sampler_stress (stress): worst gate-source or gate-drain voltage of any sampler device | at most 1.98 V | 1.873 V | 1.809 V | 1.950 V | met |
| selector_errors (selector) | 0 firings | 0 | 0 | 0 | met |
| logic_table (logicsim) | 0 bits | 0 | 0 | 0 | met |
| firing_order (settle) | 0 conversions | 0 | 0 | 0 | met |
| loop_ratio (settle) | at most 0.7 | 0.635 | 0.732 | 0.590 | open at ss |
| enable_margin (settle) | at least 50 ps | 444 ps | 595 ps | 353 ps | met |
| start_margin (settle) | at least 0 ps | 473 ps | 646 ps | 372 ps | met |
| test_code_error (testconv) | 0 LSB | 0 LSB | 0 LSB | 1 LSB | open at ff |
| test_firing_order (testconv) | 0 conversions | 0 | 0 | 0 | met |
| test_residue (testconv) | at most 6.25 mV | 0.35 mV | 0.35 mV | 0.35 mV | met |
| test_settle_ratio (testconv) | at least 1.5 | 2.40 | 2.17 | 2.60 | met |
| step_margin (testconv) | at least 50 ps | 446 ps | 590 ps | 358 ps | met |
| comparator_drift (drift) | at most 0.5 mV | 0.023 mV | 0.188 mV | 0.004 mV | met |
| unfinished_conversions (ramp) | 0 | 0 | 0 | 0 | met |
| dac_dnl (dacunits, 10 seeds, worst) | at most 0.1 LSB | 0.027 LSB |  |  | met |
| comparator_nominal_offset (`signoff/comparator.toml`, offset) | within 5 mV | -0.067 mV | -0.050 mV | -0.071 mV | met |
| selector_delay (`signoff/clksel.toml`, clkseldelay) | at most 500 ps | 379 ps | 493 ps | 315 ps | met |
| set_pulse (`signoff/clksel.toml`, clkseldelay) | at least 100 ps | 404 ps | 559 ps | 316 ps | met |

Two rows stay open after three recorded rounds each (design notes, Whole converter):
`loop_ratio` at ss, where the d1 = 0 step's analog loop is 1.04 ns against a digital loop
of 1.42 ns, and `test_code_error` at ff, where codes 5 and 58 read one LSB outward because
full scale follows the top-plate parasitic (10.3%, 12.9% and 16.4% of the DAC at ss, tt
and ff) under a fixed reference span.

The four planted faults, each a patch that signoff applies to a copy, were caught in the
same run:

| fault | slip | caught by |
|---|---|---|
| `clksel_strap_vias_dropped` | the vias from the bottom row's rails to the power straps left out of the clock selector's layout | LVS of `signoff/clksel.toml` |
| `clksel_outputs_swapped` | clksel_ab's CK3 and CK4 swapped in lasar_core | `function_typical` |
| `test_ctrl_handshake_slip` | the frame's valid bit taken after one synchronising flip-flop | `logic_bench` |
| `cdac_msb_unit_missing` | one unit missing from each side's MSB group of the DAC | `model_dnl` |

## Layout

The comparator and the clock selector are drawn (`layout/comparator.tcl`,
`layout/clksel.tcl`, built into `build/layout/` by `make layout`), and every bench of the
core simulates their extracted netlists (capacitance only). Both drawn cells pass Magic's
DRC, the kit's KLayout deck and LVS through signoff. The comparator covers 520 um2 and the
clock selector 1,093 um2.

![comparator layout](doc/comparator.png)
![clock selector layout](doc/clksel.png)

## Use

| command | what it does |
|---|---|
| `make sim` | converts an eight-step ramp on lasar_core at typical (about 4 minutes on one core), prints one line per conversion with its input, code and ideal code, and says where its waveforms (`waves.txt`) and the plot of one conversion (`build/sim/conversion.png`, needs matplotlib) are |
| `make test` | everything CI runs: regenerates the decks and the test_ctrl netlist and checks them against the committed ones, the Python tests, the test_ctrl testbench in Icarus, and `signoff run -j 8` on `signoff/clksel.toml`, `signoff/comparator.toml` and `signoff/lasar.toml` (about an hour on 8 cores) |

The project needs `signoff`, the sign-off command installed on the design machines, as
well as ngspice, Magic, Netgen, KLayout, Yosys (with read_slang), Icarus Verilog, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, scipy and pytest, and the
SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. Until then every open item is listed in `signoff/pending`, which CI prints.
`.ci/run` installs what it needs and runs `make test`.

Other targets run parts of the work alone:

| command | what it does |
|---|---|
| `make layout` | builds the comparator and clock selector GDS from their Magic scripts into `build/layout/` |
| `make crossed` | the crossed corners (below, outside CI) |
| `make trip-ss` | the trip bench at ss (outside CI) |
| `make flow` | test_ctrl through the stock OpenROAD flow, with its violations and slacks; signoff runs it as the `flow` bench |
| `make plots` | redraws the datasheet's conversion plot from the last sign-off run (needs matplotlib, which CI does not install) |

`scripts/plot_model.py` draws the datasheet's transfer curve and spectrum from a model run,
and `scripts/layout_png.py` the layout pictures with KLayout's Python module.

## Model

The real-number SystemVerilog model (`model/`, one module per block, described in
`doc/model.md`) runs in Icarus Verilog. The `model` bench (`benches/model.py`) first runs five
block decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at the corner and seed that
signoff gives it (`benches/blocks_*.sp`, run by `benches/blocks.py`):

| deck | gives the model |
|---|---|
| comparator | the four comparators' offsets by bisection, each on its DAC's capacitance with its slice's load, and the delay law t0 + tau ln(V0/abs(v)) fitted to the same decisions |
| noise | the comparator's input noise density from .noise at the bias where the input pair integrates (a .noise estimate), over the noise bandwidth of the integration time |
| dac | every unit capacitor of the four DACs by the bottom plate that it is wired to, each side's top-plate parasitic from an MSB step, and the sampler's track time constant |
| loop | the d1 = 0 step through sar_logic into three DACs: the start delay, the analog loop and the reference droop with its recovery |
| selector | the selector delay and the test-mode settle delay |

It writes them to `parameters.txt` in its run folder, converts a coherent sine of 2,039
cycles in 4,096 samples 0.5 dB below the converter's own full scale for the SNDR, and a slow
ramp of 100 conversions per code for DNL and INL from the code histogram, untrimmed. The
ramp bench runs the same block decks beside its eight transistor segments and converts the
same 128 levels with the model, and prints the largest distance between the two sets of code
transitions. The planted DAC fault (`tests/faults/cdac_msb_unit_missing.patch`, one unit
missing from each side's MSB group) fails `model_dnl`.

## Test-mode logic layout

`make flow` (`benches/flow.py`) takes test_ctrl through the stock OpenROAD flow for sky130hd
(OpenROAD-flow-scripts in `$FLOW_HOME`) from synthesis to the routed and filled GDS, and then
through the flow's own KLayout DRC. The design's flow files are in `flow/test_ctrl/`. They
are copied with the RTL into a run folder, `build/flow/`, or the bench's folder when signoff
runs the script as the `flow` bench. The flow repairs at the slow and fast corners, and
OpenROAD and KLayout run on two threads. The routed layout is then timed with its OpenRCX
parasitics, one corner per OpenROAD session, at the ss (-40 C, 1.60 V) and ff (-40 C, 1.95 V)
Liberty with 5% early and late derates. The ss library's 1.60 V lies below the slow
corner's 1.71 V and the ff library's 1.95 V above the fast corner's 1.89 V. At -40 C, ss
gave less setup slack and ff less hold slack than the same libraries at 100 C. The flow's
LVS target fails as installed and is not run, so the layout has no LVS yet.

| clock or port | constraint |
|---|---|
| TCK | 50 ns (used at 100 ns) |
| DONE | 25 ns, high for at least 4 ns (the sixth decision to the next track phase at ss) |
| TCK and DONE | asynchronous clock groups |
| D[5:0] | input delay 0 ns from DONE's rise; the DONE side of test_ctrl takes DONE's fall |
| RST_N | input delay 10 ns (max) and 0 ns (min) from TCK |
| TDO | output delay 10 ns (max) and 0 ns (min) to TCK |
| TEST, TSEL[1:0] | static, no path timed |
| all clocks | uncertainty 0.2 ns (setup) and 0.05 ns (hold) |

The figures of the routed layout are in the results table above. The block has 68 cells
after the flow's synthesis (63 after `make synth`), against the plan's
budget of 40 cells. A first layout with the code captured on DONE's rise missed setup by
0.60 ns at the slow corner (design notes, Logic).

## Simulation cost

| run | figure | budget |
|---|---|---|
| MOSFETs in lasar_core (schematic count: sampler 40, refcap 8, cdac 4 x 56, comparator 4 x 50, clksel 2 x 160, sar_logic 746) | 1,538 | 1,600 |
| CPU per conversion at tt (`convert`, 16 conversions and the warm-up, trapezoidal rule), CI run of 0ee2ae8, up to 13 ngspice runs sharing the 8 cores | 21.4 s | 20 s |
| the same in `signoff sim signoff/lasar.toml testconv convert --corner tt,ss,ff` on commit 994fc40, 7 runs on the 8 cores | 14.8 s | 20 s |
| ramp, 3 corners of 8 segments of 16 conversions, CI run of 0ee2ae8 | 139 min of CPU, about 5.8 min per segment; its last corner ended about 31 min into the sign-off | 15 min per corner |
| model bench, 3 corners and 20 seeds (five block decks and two model runs each), CI run of 0ee2ae8 | 24 min of ngspice CPU for its 23 runs (about 63 s a run) and a few seconds of Icarus a run | |
| whole CI on 8 cores (`.ci/run` on a clean clone, empty HOME), run of 673c7d1 (the circuits and figures of 0ee2ae8; CPU per conversion at tt 12.9 s, ramp 89 min of CPU, model bench 17 min of ngspice CPU) | 31.9 min, 212 min of CPU, exit 0 (sign-off of lasar 26.3 min, its planted faults 5.1 min) | 60 min, about 240 min of CPU |
| the same, run of 0ee2ae8 | 48.9 min, 330 min of CPU, exit 0 (sign-off of lasar 39.5 min, its planted faults 8.6 min) | |
| the same, run of 9c5b6ac (the same circuits and rows; the comparator deck took its delay law at the time step's resolution) | 52.8 min, 358 min of CPU, exit 0 | |
| the same, run of a0fb1f4 (the selector deck failed on two mismatch seeds, so `model_dnl` and `model_inl` had no value and the DAC fault was not judged) | 53.1 min, 357 min of CPU, exit 2 | |
| the same before the model, the logic bench and the flow, run of 02a9d8a | 32.3 min, 199 min of CPU | 45 min |

The same circuits and rows took 212 minutes of CPU in the run of 673c7d1 and 330 in the run
of 0ee2ae8, whose CPU per conversion was 1.65 times higher, so the total follows the host. The
budget of about 240 minutes stays open (`ci_cpu` in `signoff/pending`). In the run of
0ee2ae8 the ramp took about 140 minutes at the three corners, and the model bench with its
planted fault about 50, because every one of its 23 runs and of the fault's 20 makes its own
block simulations. signoff starts its runs in row order, so the testconv runs (11 minutes
each) start once the ramp's have ended, about 30 minutes in, and end the sign-off. A run's CPU
seconds grow when more ngspice runs than cores share the machine, as the ramp's and the
model's own runs do beside signoff's: the same conversions cost 14.8 s with the cores not
shared and 12.2 to 21.4 s in CI runs.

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

## Test-mode trip run at ss

`make trip-ss` runs the trip bench at ss on both seeds (review case 10). The run of commit
994fc40 gave a worst trip error of 0.29 mV (seed 1) and 0.47 mV (seed 2) against 6.25 mV,
about 130 s of CPU per slice.

## Ports

lasar's subcircuit is `lasar VDD VSS VINP VINN VREFP VREFN CLK D5 D4 D3 D2 D1 D0 DONE TEST
TSEL1 TSEL0 TCK RST_N TDO`. lasar_core has the same analog and code ports and takes TEST and
TS1 to TS4 in place of the test controller's pins. The datasheet (`doc/datasheet.md`)
describes each port, the conversion sequence and the TDO frame.

| block | subcircuit ports |
|---|---|
| sampler | VDD VSS CLK VINP VINN TOPP1 TOPP2 TOPP3 TOPP4 TOPN1 TOPN2 TOPN3 TOPN4 |
| cdac | VDD VSS VREFP VREFN TOPP TOPN B5 B4 B3 B2 B1 B0 |
| refcap | VREFP VREFN VSS |
| comparator | VDD VSS CK INP INN OUTP OUTN RDY |
| clksel | VDD VSS CLK RDYa RDYb OUTPa OUTPb RDYx RDYy START STOP TEST TSa TSb CKx CKy |
| sar_logic | VDD VSS CLK D1..D4 N1..N4 RDY1..RDY4 TEST TS1..TS4 B1_5..B4_0 Q5..Q0 DONE STOP START STARTB STOPB |
| test_ctrl | VDD VSS TEST TSEL1 TSEL0 TCK RST_N DONE Q5..Q0 TS1..TS4 TDO |

In clksel, a and b are the deciding pair's hypothesis-1 and hypothesis-0 slices, x and y
the slices that it clocks, and TSa and TSb select x or y in test mode. In sar_logic D1 to D4
are the comparators' OUTP and N1 to N4 their OUTN. Each DAC bit is one set/reset stage that
the pointer enables and the deciding slice's OUTP or OUTN, qualified by its RDY, writes, so
no flip-flop lies between a decision and a DAC bit. sar_logic drives two start and stop
pairs: START and STOP go to clksel_ba, which clocks slices 1 and 2, and STARTB = START and
TEST and (TS3 or TS4) with STOPB go to clksel_ab, which clocks slices 3 and 4. STOP is K4 in
normal mode, which rises between the selector pulses of d4 and d6, so clksel_ba ignores the
d6 decision, and DONE in test mode.

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `test_ctrl.spice` is generated from `rtl/test_ctrl.sv` |
| `layout/` | Magic Tcl scripts that draw the comparator and the clock selector from the kit's device generators |
| `benches/` | ngspice decks and the command benches (`ramp.py`, `trip.py`, `model.py`, `logic.py`, `flow.py`); `conversion.py` writes the conversion decks, `blocks.py` runs the block decks of the model, `scripts/logicsim_bench.py` writes the sar_logic bench; `crossed.toml` and `sim.toml` hold the runs outside CI |
| `lasar/` | code-dump reader, ramp checks, SNDR, DNL and INL, firing-order, loop and residue checks, CPU-time reader, worst-slice and worst-seed pick, the model's parameters from the block decks, its parameter files and runner |
| `model/` | real-number SystemVerilog model of lasar_core for Icarus Verilog and its testbench (`doc/model.md`) |
| `flow/test_ctrl/` | test_ctrl's flow configuration, its constraints and the timing script of the routed layout |
| `rtl/`, `tb/`, `scripts/` | test-mode logic, its Icarus testbenches (alone and around the model), synthesis and SPICE conversion, the deck generators and the pictures |
| `signoff/` | sign-off configurations (`lasar.toml`, and `comparator.toml` and `clksel.toml` of kind analog on the drawn cells), the locked limits and the pending list |
| `tests/` | Python tests, `tests/faults/` with the planted faults |
| `doc/` | datasheet, model manual, design review table, design notes and the pictures |

