# kutra-doublet build and checks

PYTHON ?= python3
CORNER ?= typical
BUILD := build
BENCH ?= gm_cell
RTL := rtl/sar_ctrl.sv rtl/clock_gate.sv
COSIM := $(BUILD)/cosim/sar_cosim.so
LOGIC_NETLIST := $(BUILD)/logic/sar_ctrl_cells.sp
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all build cosim logic wake block test pytest signoff hbt-list logic-bench logic-reset layout extracted layout-png clean

all: wake

build: cosim logic layout extracted

# LAYOUT

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := $(BUILD)/layout/doublet_gm.gds

layout: $(LAYOUT_GDS)

# Magic writes the GDS into its working folder, next to its own log.
$(LAYOUT_GDS): layout/doublet_gm.tcl
	mkdir -p $(BUILD)/layout && rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/doublet_gm.tcl > magic.log 2>&1 < /dev/null
	@test -s $@ || (tail -20 $(BUILD)/layout/magic.log; exit 1)

# signoff's extraction, with the schematic's selft=0 put back on every HBT (see the script).
EXTRACTED := $(BUILD)/extracted/doublet_gm_selft0.spice

extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT_GDS) cells/doublet_gm.sp layout/extraction.toml tools/extracted_selft.py
	signoff extract layout/extraction.toml doublet_gm > /dev/null
	$(PYTHON) tools/extracted_selft.py $(BUILD)/extracted/doublet_gm.spice $@

layout-png: $(LAYOUT_GDS) layout/render_png.py
	$(PYTHON_EXE) layout/render_png.py $(LAYOUT_GDS) layout/doublet_gm.png

# LOGIC FOR D_COSIM

cosim: $(COSIM)

# vlnggen names its output after the first .v argument, so it runs in its own folder and is renamed.
$(COSIM): rtl/sar_cosim.sv $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/sar_cosim.sv $(RTL) $(BUILD)/cosim/
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module sar_cosim -Wall sar_cosim.sv sar_ctrl.sv clock_gate.sv > vlnggen.log 2>&1
	mv $(BUILD)/cosim/.so $@

# LOGIC ON STANDARD CELLS

logic: $(LOGIC_NETLIST)

$(LOGIC_NETLIST): $(RTL) tools/synth_logic.tcl tools/verilog_to_spice.py
	mkdir -p $(BUILD)/logic
	STDCELL_LIB=$(STDCELL_LIB) OUT=$(BUILD)/logic/sar_ctrl_cells yosys -q -c tools/synth_logic.tcl > $(BUILD)/logic/yosys.log 2>&1 || (tail -20 $(BUILD)/logic/yosys.log; exit 1)
	$(PYTHON) tools/verilog_to_spice.py $(BUILD)/logic/sar_ctrl_cells.v $(STDCELL_SPICE) $@

# LOGIC BENCHES

logic-bench:
	mkdir -p $(BUILD)/verif
	iverilog -g2012 -o $(BUILD)/verif/sar_ctrl_tb verif/sar_ctrl_tb.sv $(RTL)
	vvp -n $(BUILD)/verif/sar_ctrl_tb | tee $(BUILD)/verif/sar_ctrl_tb.log | grep -E "^(FAIL|checks|failures)"

# Both reset sources: pd, and the supply monitor with pd held low.
logic-reset:
	mkdir -p $(BUILD)/verif
	iverilog -g2012 -o $(BUILD)/verif/sar_ctrl_reset_tb verif/sar_ctrl_reset_tb.sv $(RTL)
	vvp -n $(BUILD)/verif/sar_ctrl_reset_tb > $(BUILD)/verif/reset_pd.log
	vvp -n $(BUILD)/verif/sar_ctrl_reset_tb +supply_first > $(BUILD)/verif/reset_supply.log
	@grep -h "^unknown outputs" $(BUILD)/verif/reset_pd.log $(BUILD)/verif/reset_supply.log || true
	@cat $(BUILD)/verif/reset_pd.log $(BUILD)/verif/reset_supply.log | awk -F' = ' \
	  '/^unknown_outputs = /{total += $$2; runs++} END {if (runs != 2) {print "reset test did not finish"; exit 1} print "unknown_outputs = " total}'

# MAIN JOB

wake: build
	signoff sim signoff/doublet.toml calibration --corner $(CORNER) --samples 0

# One block testbench at one corner, for example make block BENCH=gm_cell CORNER=slow_cold
block: build
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER) --out $(BUILD)/signoff/block.$(BENCH)

# CHECKS

hbt-list:
	$(PYTHON) tools/hbt_list.py cells benches/stress_hbts.inc

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "Open items (signoff/pending):"
	@grep -v -e '^#' -e '^$$' signoff/pending
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config; \
	done

test: pytest signoff

clean:
	rm -rf $(BUILD)
