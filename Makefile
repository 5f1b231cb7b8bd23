CONFIG := signoff/mitral_beam.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := typical slow_cold fast_hot
SIM := build/signoff/mitral_beam.sim
export TMPDIR := /tmp

.PHONY: all rtl flow test test-rtl test-logic test-scripts test-model test-benches synth run check signoff pending \
        review review-r1 review-r2 review-r3 review-r4 review-r4-model review-crossed clean

all: rtl

# logic; the clock gates are the kit's cells, so every simulation compiles their models
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_MODELS := $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v
CELL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=

MODEL := $(sort $(wildcard model/*.sv))

rtl: build/cosim/mb_sar_cosim.vvp build/rtl/tb_mb_sar_ctrl.vvp build/logic/tb_logic.vvp \
     build/logic/tb_reset.vvp build/rtl/tb_mb_pulse_counter.vvp

build/cosim/mb_sar_cosim.vvp: rtl/mb_sar_ctrl.sv benches/cosim/mb_sar_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s mb_sar_cosim -o $@ $(CELL_MODELS) $^

build/rtl/tb_mb_sar_ctrl.vvp: rtl/mb_sar_ctrl.sv tests/rtl/tb_mb_sar_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s tb_mb_sar_ctrl -o $@ $(CELL_MODELS) $^

build/logic/tb_logic.vvp: rtl/mb_sar_ctrl.sv $(MODEL) benches/logic/tb_logic.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s tb_logic -o $@ $(CELL_MODELS) $^

build/logic/tb_reset.vvp: rtl/mb_sar_ctrl.sv benches/logic/tb_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s tb_reset -o $@ $(CELL_MODELS) $^

build/rtl/tb_mb_pulse_counter.vvp: benches/cosim/mb_pulse_counter.sv tests/rtl/tb_mb_pulse_counter.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s tb_mb_pulse_counter -o $@ $^

synth: rtl/mb_sar_ctrl.sv
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log \
	    -p "read_liberty -lib $(CELL_LIBERTY); read_slang $<; synth -top mb_sar_ctrl; check -assert; stat" \
	    > build/synth/stat.txt

# stock OpenROAD flow of the logic, routed into build/flow (a few minutes on three cores)
FLOW_ODB := build/flow/results/sky130hd/mb_sar_ctrl/base/6_final.odb

flow: $(FLOW_ODB)

$(FLOW_ODB): rtl/mb_sar_ctrl.sv flow/mb_sar_ctrl.sdc flow/mb_sar_ctrl.tcl flow/conb_padding.tcl
	tclsh flow/mb_sar_ctrl.tcl

# tests of the project's own code
test: test-rtl test-scripts test-benches synth

test-rtl: build/rtl/tb_mb_sar_ctrl.vvp build/rtl/tb_mb_pulse_counter.vvp test-logic
	vvp -n build/rtl/tb_mb_sar_ctrl.vvp
	vvp -n build/rtl/tb_mb_pulse_counter.vvp

# the logic bench around the ideal model and the reset test; +strict stops each on a failed
# check, and an error that the model reports fails the target too
test-logic: build/logic/tb_logic.vvp build/logic/tb_reset.vvp
	vvp -n build/logic/tb_logic.vvp +model_params=model/ideal.params +strict > build/logic/tb_logic.log \
	    || { tail -20 build/logic/tb_logic.log; exit 1; }
	@grep -v '^mb_core_model:' build/logic/tb_logic.log
	@if grep '^ERROR' build/logic/tb_logic.log; then echo "test-logic: the model reported errors"; exit 1; fi
	vvp -n build/logic/tb_reset.vvp +strict

test-scripts:
	tclsh tests/run.tcl

# the real-number model and the sndr bench's spectrum script alone; test-scripts runs them too
test-model:
	tclsh tests/run.tcl tests/model.test tests/sndr.test

test-benches:
	tclsh tests/comparator_benches.tcl

# beamform at typical, with its table of codes against the ideal sum
run: rtl
	signoff sim $(CONFIG) beamform --corner typical
	@cat $(SIM).beamform/spec/beamform/typical/fit.log

# everything that CI runs
check: test signoff pending

signoff: rtl flow
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the design review's own checks, recorded in doc/review/
review: review-r1 review-r2 review-r3 review-r4 review-r4-model

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSED := slow_hot,fast_cold,fast_hot_low_supply,slow_rc_low,fast_rc_high
CROSSED_BENCHES := boot_gate_ron track_step sum_reset cdac_step cdac_weights comparator_speed
review-crossed: $(addprefix review-crossed-,$(CROSSED_BENCHES))

review-crossed-%: rtl layout
	tclsh scripts/record_review.tcl crossed-$* $* $(CROSSED) --config scripts/crossed_corners.toml \
	    -j 4 --samples 0

review-r1: rtl
	tclsh scripts/record_review.tcl r1 boot_gate_ron $(CORNERS)

review-r2: rtl
	tclsh scripts/record_review.tcl r2 cdac_step typical fast_hot

review-r3: rtl
	tclsh scripts/record_review.tcl r3 range $(CORNERS)

review-r4: rtl
	tclsh scripts/record_review.tcl r4 beamform typical --samples 5

# the model over 36 phases of beamform's stimulus with the comparator offset at -3, 0 and
# +3 sigma, after one characterisation per corner
review-r4-model:
	tclsh scripts/record_review.tcl r4-model model_offset_sweep typical,slow_cold,fast_hot -j 3 \
	    --config scripts/model_review.toml

clean:
	rm -rf build

# drawn comparator: every bench that simulates mb_comparator reads its extraction
.PHONY: layout layout-plot
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout

# the script takes seconds, so it runs every time; magic reads no terminal, so a script error
# ends the run, and only a fresh GDS counts
layout:
	@mkdir -p $(LAYOUT)
	@rm -f $(LAYOUT)/mb_comparator.gds
	$(MAGIC) layout/mb_comparator.tcl < /dev/null > $(LAYOUT)/magic.log 2>&1
	@test -s $(LAYOUT)/mb_comparator.gds || { tail -20 $(LAYOUT)/magic.log; \
	    echo "layout: no GDS written, see $(LAYOUT)/magic.log"; exit 1; }

# the committed picture in doc/
layout-plot: layout
	klayout -zz -rd gds=$(LAYOUT)/mb_comparator.gds -rd png=doc/mb_comparator_layout.png \
	    -r layout/plot.py

run signoff test-benches review-r1 review-r2 review-r3 review-r4 review-r4-model: layout

# datasheet plots from recorded runs; they need numpy and matplotlib, which CI does not
# install, so the PNGs in doc/plots are committed
PLOT_PYTHON ?= python3
OVERDRIVES := 0.1,0.3,1,3,10

plot-decision: layout
	signoff sim $(CONFIG) comparator_speed --corner slow_cold --samples 0 -j 4 --out build/plots/decision \
	    --at rise_overdrive_mv=$(OVERDRIVES) --at fall_overdrive_mv=$(OVERDRIVES)
	$(PLOT_PYTHON) scripts/plots.py decision build/plots/decision/spec/comparator_speed doc/plots/decision_time.png
