# frost-balun
CONFIG := signoff/frost-balun.toml
BENCHES := operating sparam noise tran kick startup biasstart mismatch iip3 resnoise
POST_BENCHES := $(BENCHES) model
CROSSING_BENCHES := operating tran kick startup biasstart
CROSSING_RC_BENCHES := sparam noise
PYTHON ?= python3

LAYOUT := build/layout/lna_core.gds
LOGIC_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_SIM = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 $(LOGIC_MODELS)/primitives.v $(LOGIC_MODELS)/sky130_fd_sc_hd.v

.PHONY: typ corners crossings records gds png layout gatefix post model datasheet test logic logic-netlist logic-spice logic-cosim

# whole LNA at 1.8 V, 27 C
typ: gds
	signoff sim $(CONFIG) sparam --corner tt --samples 0
	signoff sim $(CONFIG) noise --corner tt --samples 0
	$(PYTHON) -m frost_balun.typ

# every bench at the five corners on the schematic, with the fixed-seed samples of the sampled rows
corners:
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --schematic || exit 1; done

# the drawn core and the figures of its geometry
gds:
	mkdir -p $(dir $(LAYOUT)) && $(PYTHON) layout/lna_core.py $(LAYOUT)

# the picture of the drawn core in doc/
png: gds
	$(PYTHON) layout/lna_core.py $(LAYOUT) --png doc/lna_core.png

# the drawn core through DRC, LVS and its resistance extraction (netlist in build/extracted/lna_core.spice)
layout: gds
	signoff run -j1 signoff/core.toml --only drc,lvs,pex
	signoff extract signoff/core.toml lna_core

# the rc netlist with M1's and M2's gate fingers as drawn, which signoff/lna_gatefix.toml
# simulates (build/extracted/lna_core_gatefix.spice)
gatefix: gds
	signoff extract signoff/core.toml lna_core
	$(PYTHON) -m frost_balun.gatefix

# every bench at the five corners again, on the extracted core
post: gds
	for bench in $(POST_BENCHES); do signoff sim $(CONFIG) $$bench || exit 1; done

# each block's shortest bench at the corner crossings, outside CI: the RF benches on the
# resistance extraction, the rest on the capacitance extraction
crossings: gds
	signoff sim bench/crossings_rc.toml $(CROSSING_RC_BENCHES) --samples 0
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --samples 0

# records outside CI, each in its own folder of build/records: on the capacitance extraction, a
# walk to -12 dB with a 4 GHz tone at tt, a reset in the -12 dB step at ss_cold and ss_hot, and
# IIP3 in the -12 dB step at tt; on the resistance extraction, 30 fixed-seed mismatch samples of
# the -12 dB step at the crossing with resistors high and MIMs low. That last run judges every row
# of the crossings there, among them high gain's least gain, the supply current's band for tt and
# the -6 dB step's row, and the steps' amplitude imbalance is missed, so it ends in a failure even
# when each of its runs gives its figures.
records: gds logic-cosim
	signoff sim bench/records.toml settling --corner tt --out build/records/settling
	signoff sim bench/records.toml resetstep --corner ss_cold,ss_hot -j 2 --out build/records/resetstep
	signoff sim $(CONFIG) iip3 --corner tt --at gain_step=2 --out build/records/iip3
	signoff sim bench/crossings_rc.toml sparam --corner ff_cold_1v62_rhigh_clow --at gain_step=2 \
		--samples 30 -j 2 --out build/records/sparam_mismatch

# the model against the transistors at tt, and its long mismatch spread of the imbalance
# (fixed seed; the sample count is printed)
model: gds
	signoff sim $(CONFIG) model --corner tt --samples 2 -j 3
	signoff sim $(CONFIG) mismatch --corner tt --samples 100 -j 4
	$(PYTHON) -m frost_balun.spread --samples 10000 --copies 200 --seed 1

# doc/datasheet.md and its plots from the last signoff run of $(CONFIG), which it does not rerun
datasheet:
	$(PYTHON) -m frost_balun.datasheet

test:
	$(PYTHON) -m pytest -q tests

# gain_ctrl's bench and reset test in Icarus with the kit's cell models, on the RTL and on the
# synthesised netlist; the signoff bench gain_ctrl runs this
logic: logic-netlist
	echo "gain_ctrl bench, RTL"
	$(LOGIC_SIM) -o build/logic/bench_rtl.vvp logic/gain_ctrl.sv logic/gain_ctrl_tb.sv
	vvp -n build/logic/bench_rtl.vvp
	echo "gain_ctrl reset test, RTL"
	$(LOGIC_SIM) -o build/logic/reset_rtl.vvp logic/gain_ctrl.sv logic/gain_ctrl_reset_tb.sv
	vvp -n build/logic/reset_rtl.vvp
	echo "gain_ctrl bench, netlist"
	$(LOGIC_SIM) -o build/logic/bench_netlist.vvp build/logic/gain_ctrl.v logic/gain_ctrl_tb.sv
	vvp -n build/logic/bench_netlist.vvp
	echo "gain_ctrl reset test, netlist"
	$(LOGIC_SIM) -o build/logic/reset_netlist.vvp build/logic/gain_ctrl.v logic/gain_ctrl_reset_tb.sv
	vvp -n build/logic/reset_netlist.vvp

# gain_ctrl synthesised to the kit's cells at tt (build/logic/gain_ctrl.v, cell counts in
# build/logic/gain_ctrl.stat)
logic-netlist:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c logic/synth.tcl

# gain_ctrl's RTL for d_cosim, which the step-change bench runs (build/logic/gain_ctrl_cosim.vvp)
logic-cosim:
	mkdir -p build/logic
	$(LOGIC_SIM) -s gain_ctrl_cosim -o build/logic/gain_ctrl_cosim.vvp logic/gain_ctrl.sv bench/gain_ctrl_cosim.sv

# its transistor-level copy, build/logic/gain_ctrl.spice, of the kit's cells
logic-spice: logic-netlist
	$(PYTHON) -m frost_balun.logic_spice

# the kit's files that signoff, Magic, KLayout and the picture read: a wrong PDK_ROOT stops here, before
# Magic's bare "the cell was not read"
KIT_FILES := sky130A/libs.tech/combined/sky130.lib.spice sky130A/libs.tech/magic/sky130A.magicrc \
	sky130A/libs.tech/magic/sky130A.tech sky130A/libs.tech/klayout/tech/sky130A.lyp \
	sky130A/libs.tech/klayout/drc/sky130A_mr.drc
KIT_GOALS := typ corners crossings records png layout gatefix post model logic logic-netlist logic-spice logic-cosim
ifneq ($(filter $(KIT_GOALS),$(or $(MAKECMDGOALS),$(.DEFAULT_GOAL))),)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; set PDK_ROOT to the folder that holds sky130A)
endif
KIT_MISSING := $(strip $(foreach file,$(KIT_FILES),$(if $(wildcard $(PDK_ROOT)/$(file)),,$(file))))
ifneq ($(KIT_MISSING),)
$(error PDK_ROOT is $(PDK_ROOT), which lacks $(KIT_MISSING); set PDK_ROOT to the folder that holds sky130A)
endif
endif
