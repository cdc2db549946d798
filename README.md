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
 (+ refcap)       |        |        |        |                           ^ OUTP1..4, RDY1..4
                comp1    comp2    comp3    comp4 ------------------------+
                 pair A (hyp 1, 0)  pair B (hyp 1, 0)
            clksel_ab: decision of pair A -> CK3 | CK4    (STARTB in test mode)
            clksel_ba: decision of pair B -> CK1 | CK2    (START)
 CLK (high = track) --> sampler, sar_logic, clksel           D[5:0], DONE --> outputs
 lasar_core = all of the above
 lasar = lasar_core + test_ctrl: TEST, TSEL[1:0], TCK, RST_N --> TS1..4, TDO
```

## Results

All figures are from schematic simulation in ngspice (no layout exists yet). They were made
by one whole `.ci/run` on a clean clone of commit 066f4dd (`signoff run -j 4
signoff/lasar.toml` under `make test`). That run ended SIGNOFF FAIL on three rows. The trip
bench read a later bit than d1 and gave no figure, so it was mended and its figure below
comes from `signoff sim signoff/lasar.toml trip --corner tt`. logic_table and test_residue
missed at ss and were added to `signoff/pending`. No circuit changed after that run. A row
that is open is listed in `signoff/pending` with its reason.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| function_typical (convert) | at most 1 LSB | 0 LSB | | | met |
| function_corners (convert) | at most 1 LSB | 0 LSB | 0 LSB | 1 LSB | met |
| power (convert) | at most 2 mW | 0.60 mW | | | met |
| ramp_missing_codes (ramp) | 0 codes | 0 | 0 | 0 | met on the schematic (the row asks for the extracted core) |
| ramp_nonmonotonic (ramp) | 0 steps | 0 | 0 | 0 | met on the schematic (the row asks for the extracted core) |
| dac_settling (settle) | at most 6.25 mV | 9.5 mV | 68.8 mV | 10.5 mV | open |
| comparator_offset_sigma (offset, 30 seeds) | at most 4 mV | 2.57 mV | | | met on the schematic |
| trip_point (trip, 2 seeds) | at most 6.25 mV | 0.80 mV (worst slice) | | | met |
| bootstrap_startup (startup) | at most 3 cycles | 1 | 2 | 1 | met |
| model_sndr, model_dnl, model_inl, model_agreement | | | | | open, no model yet |
| logic_bench, logic_reset, flow_* | | | | | open, not built yet |
| rate_80msps (convert80, stretch) | at most 1 LSB | 0 LSB | | | met on the schematic |
| lookahead_speedup (speedup, stretch) | at least 1.6 | 1.87 | | | met |

The project's own rows cover faults found in review of the plan.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| rdy_margin (rdymargin) | at least 100 ps | 146 ps | 192 ps | 118 ps | met |
| rdy_errors (rdymargin) | 0 cycles | 0 | 0 | 0 | met |
| sampler_stress (stress) | at most 1.98 V | 1.873 V | 1.809 V | 1.950 V | met |
| selector_errors (selector) | 0 firings | 0 | 0 | 0 | met |
| logic_table (logicsim) | 0 bits | 0 | 4 | 0 | open at ss |
| firing_order (settle) | 0 conversions | 0 | 0 | 0 | met |
| test_code_error (testconv) | 0 LSB | 0 | 1 | 0 | open at ss |
| test_firing_order (testconv) | 0 conversions | 0 | 0 | 0 | met |
| test_residue (testconv) | at most 6.25 mV | 4.5 mV | 7.0 mV | 4.8 mV | open at ss |

## Simulation cost

| run | figure | budget |
|---|---|---|
| one conversion of lasar_core at tt (`convert`, 16 conversions and the warm-up in 395 s, eight runs sharing eight cores) | about 24 s of CPU | 15 s |
| whole CI on 8 cores (`.ci/run` on a clean clone, empty HOME) | 80 min (sign-off run 74 min, fault 6 min) | 45 min |

Both budgets are missed. lasar_core holds 1,874 MOSFETs against a budget of 1,500, of
which sar_logic's 70 kit cells hold 1,062 and the two selectors 336. test_ctrl adds 986 in
lasar (57 cells against a budget of 40). One ngspice run with the SKY130 models takes close
to 2 GB, so the command benches take their ngspice runs from a pool of slots sized by the
machine's memory, and `make signoff` gives signoff four runs of its own. With more runs at
once the machine ran out of memory and runs were killed.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, as
well as ngspice, Yosys (with read_slang), Icarus Verilog, Python 3 with numpy, scipy and
pytest, and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/lasar.toml` is signed off. Until then every open item is listed in
`signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make sim` | converts an eight-step ramp on lasar_core at typical and prints the codes |
| `make test` | everything CI runs: regenerates the decks and the test_ctrl netlist and checks them against the committed ones, the Python tests, the test_ctrl testbench in Icarus, and `signoff run signoff/lasar.toml` |

`make plots` redraws the datasheet's conversion plot from the last sign-off run and needs
matplotlib, which CI does not install. `.ci/run` installs what it needs and runs `make test`.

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
| sar_logic | VDD VSS CLK D1..D4 RDY1..RDY4 TEST TS1..TS4 B1_5..B4_0 Q5..Q0 DONE STOP START STARTB STOPB |
| test_ctrl | VDD VSS TEST TSEL1 TSEL0 TCK RST_N DONE Q5..Q0 TS1..TS4 TDO |

In clksel, a and b are the deciding pair's hypothesis-1 and hypothesis-0 slices, x and y
the slices that it clocks, and TSa and TSb select x or y in test mode. sar_logic drives two
start and stop pairs: START and STOP go to clksel_ba, which clocks slices 1 and 2, and
STARTB = START and TEST and (TS3 or TS4) with STOPB go to clksel_ab, which clocks slices 3
and 4. STOP is K5 in normal mode, so clksel_ba ignores the d6 decision with a whole bit of
margin, and K6 (DONE) in test mode.

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `test_ctrl.spice` is generated from `rtl/test_ctrl.sv` |
| `benches/` | ngspice decks and the command benches (`ramp.py`, `trip.py`); `conversion.py` writes the conversion decks |
| `lasar/` | code-dump reader, ramp checks, firing-order and residue checks, worst-slice pick |
| `rtl/`, `tb/`, `scripts/` | test-mode logic, its Icarus testbench, synthesis and SPICE conversion |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table and design notes |
