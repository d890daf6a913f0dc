# Kit reference flow

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
KITREF_DIR := $(ROOT)/flow/kitref

# design and run
DESIGN ?= booth_row
VERILOG ?= $(KITREF_DIR)/booth_row.v
SDC ?= $(KITREF_DIR)/constraint.sdc
SIGNOFF_CONFIG ?= signoff/kitrow.toml
RUN ?= kitrow
NUM_CORES ?= 4
PYTHON ?= $(ROOT)/build/venv/bin/python

OUT := $(ROOT)/build/$(RUN)
RESULTS := $(OUT)/results/sky130hd/$(DESIGN)/base
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_LEF = $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef

ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(KITREF_DIR)/config.mk \
	WORK_HOME=$(OUT) KITREF_DIR=$(KITREF_DIR) DESIGN_NAME=$(DESIGN) \
	VERILOG_FILES=$(VERILOG) SDC_FILE=$(SDC) NUM_CORES=$(NUM_CORES)

# run a step and print its elapsed time, CPU time and core use, keeping its exit status
timed = start=$$(date +%s); $(2); status=$$?; record=$$(mktemp); times > $$record; \
	wall=$$(( $$(date +%s) - start )); \
	echo "=== $(1): $$wall s, $$(awk -v wall=$$wall -f $(ROOT)/.ci/cpu.awk $$record)"; rm -f $$record; exit $$status

.PHONY: all check-tools flow pins schematic extract summary clean

all: summary

check-tools:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" \
	    || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" -a -f "$(KIT_SPICE)" \
	    || { echo "PDK_ROOT must name the folder that holds sky130A" >&2; exit 1; }
	@test -x $(PYTHON) || { echo "$(PYTHON) is missing: run make cells in the project's root first" >&2; exit 1; }

# Synthesise, place, route and fill, with the GDS, the final Verilog and the OpenRCX SPEF
flow: check-tools
	@$(call timed,ORFS flow $(DESIGN),$(ORFS) finish)

# Draw the pins on metal where Magic reads the labels
pins: flow
	@$(call timed,pin metal $(DESIGN),klayout -zz -rd source=$(RESULTS)/6_final.gds \
	    -rd target=$(OUT)/$(DESIGN).gds -r $(KITREF_DIR)/pins.py)

# Write the schematic with every placed instance and its supplies
schematic: flow
	@$(call timed,schematic $(DESIGN),KITREF_ODB=$(RESULTS)/6_final.odb KITREF_MASTERS=$(KIT_SPICE) \
	    KITREF_CDL=$(OUT)/$(DESIGN).cdl openroad -no_init -exit $(KITREF_DIR)/cdl.tcl > $(OUT)/cdl.log 2>&1 \
	    || { cat $(OUT)/cdl.log; false; })

# Extract the routed layout, then keep the netlist, because make extract empties build/extracted
extract: pins schematic
	@$(call timed,extract $(DESIGN),cd $(ROOT) && rm -f build/extracted/$(DESIGN).spice \
	    && signoff extract $(SIGNOFF_CONFIG) $(DESIGN) && cp build/extracted/$(DESIGN).spice $(OUT)/$(DESIGN).spice)

# Summarise cells, area, run time and the netlist's ports
summary: extract
	@$(call timed,summary $(DESIGN),cd $(ROOT) && $(PYTHON) $(KITREF_DIR)/summary.py --design $(DESIGN) \
	    --out $(OUT) --lef $(KIT_LEF))

clean:
	rm -rf $(OUT)
