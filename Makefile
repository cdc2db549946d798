PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
CROSSED_BENCHES := stress startup dacstep rdymargin selector logicsim convert
CROSSED_CORNERS := ff_lowv,ss_rclow,ff_rchigh
CONFIG := signoff/lasar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DECKS := convert convert80 settle testconv speedup shortramp

.PHONY: sim test unit logic decks synth flow check-generated layout signoff crossed trip-ss pending plots clean

SIM_RUN := build/sim/spec/shortramp/tt

sim: layout
	signoff sim benches/sim.toml shortramp --corner tt --out build/sim > build/sim.log
	$(PYTHON) -m lasar.dump $(SIM_RUN)/run.log
	$(PYTHON) scripts/plot_conversion.py $(SIM_RUN)/waves.txt build/sim/conversion.png --skip 1 \
		--title "short ramp, tt, extracted comparator and selector: third conversion"
	@echo "waveforms: $(SIM_RUN)/waves.txt, plot of the third conversion: build/sim/conversion.png"

test: check-generated unit logic signoff pending

unit:
	$(PYTHON) -m pytest -q tests

logic:
	mkdir -p build/logic
	iverilog -g2012 -I tb -o build/logic/test_ctrl_tb rtl/test_ctrl.sv tb/test_ctrl_tb.sv
	vvp -n build/logic/test_ctrl_tb

decks:
	$(PYTHON) benches/conversion.py $(DECKS)
	$(PYTHON) scripts/logicsim_bench.py > benches/logicsim.sp

synth:
	TMPDIR=/tmp yosys -q -c scripts/synth_test_ctrl.tcl

flow:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) benches/flow.py

check-generated: decks synth
	git diff --exit-code -- $(DECKS:%=benches/%.sp) benches/logicsim.sp cells/test_ctrl.spice

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl

signoff: layout
	for config in $(CONFIGS); do signoff run -j 8 $$config || exit 1; done

crossed:
	mkdir -p build
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j 8 \
		--out build/crossed | tee build/crossed.log

trip-ss:
	mkdir -p build
	signoff sim $(CONFIG) trip --corner ss -j 8 --out build/trip_ss | tee build/trip_ss.log

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

clean:
	rm -rf build

plots:
	$(PYTHON) scripts/plot_model.py build/signoff/lasar/spec/model --title "model, tt, sign-off run"
	$(PYTHON) scripts/plot_conversion.py build/signoff/lasar/spec/settle/tt/waves.txt doc/conversion.png \
		--title "settle bench, tt, extracted comparator and selector: code 31 (-12.5 mV)"
