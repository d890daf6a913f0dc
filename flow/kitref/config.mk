# Kit reference on sky130hd

# design, given by flow/kitref/Makefile
export PLATFORM = sky130hd
export DESIGN_NAME ?= booth_row
export VERILOG_FILES ?= $(KITREF_DIR)/booth_row.v
export SDC_FILE ?= $(KITREF_DIR)/constraint.sdc

# synthesis with ABC's delay script, each output loaded as in the constraints
export ABC_AREA = 0
export ABC_LOAD_IN_FF ?= 8.85

# This ORFS sizes the die, not the core, from the synthesised area, and timing repair then grows the
# cells, so a setting of 30 leaves a routed core about 42% logic.
export CORE_UTILIZATION ?= 30

# power grid that fits a small core
export PDN_TCL ?= $(KITREF_DIR)/pdn.tcl

# The ports are driven and loaded by the bench directly, so no buffer may stand between a port and
# its logic.
export DONT_BUFFER_PORTS = 1

# timing repair on every violating endpoint
export TNS_END_PERCENT = 100

# repeatable detailed route
export OR_SEED ?= 1
