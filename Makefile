# jetboothtile build and test

BASE_PYTHON ?= python3
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
ENVIRONMENT := $(VENV)/installed
CELLS_OUT := build/cells
LEF_OUT := build/lef/jetboothtile.lef
LIB_OUT := build/lib
EXTRACTED := build/extracted
EXTRACTED_C := build/extracted_c
MODELS_OUT := build/verilog
CORNERS ?= tt,ss
ROW := build/row
KITROW := build/kitrow

# run a step and print its elapsed time, CPU time and core use, keeping its exit status
timed = start=$$(date +%s); $(2); status=$$?; record=$$(mktemp); times > $$record; \
	wall=$$(( $$(date +%s) - start )); \
	echo "=== $(1): $$wall s, $$(awk -v wall=$$wall -f $(CURDIR)/.ci/cpu.awk $$record)"; rm -f $$record; exit $$status

.PHONY: all environment python-check cells lef extract char lib kit-point swing drive neg row kitrow row-study test pytest signoff corners clean

all: cells

# Python environment with the package and its test tools
environment: $(ENVIRONMENT)

# Refuse an interpreter older than the package needs
python-check:
	@version=$$($(BASE_PYTHON) -c 'import sys; print(*sys.version_info[:2])' 2>/dev/null) \
	    || { echo "cannot run $(BASE_PYTHON): install Python 3.11 or newer, or name one with BASE_PYTHON=" >&2; exit 1; }; \
	set -- $$version; \
	if [ $$# -ne 2 ] || ! echo "$$version" | grep -Eqx '[0-9]+ [0-9]+'; then \
	    echo "$(BASE_PYTHON) gave no version: '$$version'" >&2; exit 1; \
	fi; \
	if [ "$$1" -lt 3 ] || { [ "$$1" -eq 3 ] && [ "$$2" -lt 11 ]; }; then \
	    echo "$(BASE_PYTHON) is Python $$1.$$2, and the package needs 3.11 or newer" >&2; exit 1; \
	fi

# Create the environment on first use, and mark it ready only after the install
$(ENVIRONMENT): pyproject.toml
	@if [ ! -x $(PYTHON) ]; then \
	    $(MAKE) --no-print-directory python-check || exit 1; \
	    echo "=== creating the Python environment $(VENV) with $$($(BASE_PYTHON) --version 2>&1), the package and its test tools"; \
	    $(BASE_PYTHON) -m venv $(VENV) || exit 1; \
	else \
	    echo "=== installing the package into $(VENV) again"; \
	fi
	@$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	@touch $@

# Draw every cell and its library LEF
cells: $(ENVIRONMENT)
	@$(call timed,draw cells,$(PYTHON) -m jetboothtile.cli cells --out $(CELLS_OUT) --lef $(LEF_OUT))

# Refresh the committed LEF from the drawn layouts
lef: cells
	cp $(LEF_OUT) lef/jetboothtile.lef

# Extract the leaf cells with capacitance only for the kit comparison, then every cell and the
# kit's nearest cells as sign-off does. signoff extract always writes build/extracted, so the
# capacitance-only folder is moved aside before the RC extraction fills it again.
extract: cells
	@$(call timed,extract,rm -rf $(EXTRACTED) $(EXTRACTED_C) && signoff extract signoff/compare.toml \
	    && mv $(EXTRACTED) $(EXTRACTED_C) && signoff extract signoff/cells.toml \
	    && signoff extract signoff/cells.toml sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__xor2_1)

# Characterise the extracted cells into Liberty and the models' specify blocks
char: extract
	@$(call timed,characterise $(CORNERS),$(PYTHON) -m jetboothtile.cli char --corners $(CORNERS) --out $(LIB_OUT) --models $(MODELS_OUT))

# Refresh the committed Liberty and models from the characterisation
lib: char
	cp $(LIB_OUT)/*.lib lib/
	cp $(MODELS_OUT)/*.v cells/

# The kit's nearest cells beside the leaf cells at the datasheets' table point
kit-point: extract
	@$(call timed,kit point,$(PYTHON) -m jetboothtile.cli kit-point \
	    --extracted $(EXTRACTED) --extracted-c $(EXTRACTED_C))

# Write the swing bench deck again after a schematic or a cell changes
swing: $(ENVIRONMENT)
	$(PYTHON) -m jetboothtile.swing

# BSEL select delays with its a-lines driven through 5 kohm, on the extracted cell from `make extract`
drive: $(ENVIRONMENT)
	@$(call timed,drive,$(PYTHON) -m jetboothtile.drive --netlist $(EXTRACTED)/BSEL.spice --out build/bench/drive.json)

# Ten extracted BSELs switching on one NEG line, from a two-finger inverter and from an ideal source
neg: $(ENVIRONMENT)
	@$(call timed,neg line,$(PYTHON) -m jetboothtile.neg --netlist $(EXTRACTED)/BSEL.spice --out build/bench/neg.json)

# Booth row bench on our RC-extracted cells, in the kit row's style, and its OpenSTA timing
row: extract
	@$(call timed,row bench,$(PYTHON) -m jetboothtile.row bench --design ours --style rc --out $(ROW)/ours.json)
	@$(call timed,row timing,$(PYTHON) -m jetboothtile.row sta --design ours --out $(ROW)/sta_ours.json)

# The kit's row through OpenROAD-flow-scripts and Magic, on the same bench and in OpenSTA, kept in
# flow/kitref/row_record.json, which you commit: CI does not run the flow
kitrow: extract
	@$(MAKE) --no-print-directory -C flow/kitref PYTHON=$(CURDIR)/$(PYTHON)
	@$(call timed,kit row bench,$(PYTHON) -m jetboothtile.row bench --design kit \
	    --netlist $(KITROW)/booth_row.spice --out $(ROW)/kit.json)
	@$(call timed,kit row timing,$(PYTHON) -m jetboothtile.row sta --design kit \
	    --verilog $(KITROW)/results/sky130hd/booth_row/base/6_final.v \
	    --spef $(KITROW)/results/sky130hd/booth_row/base/6_final.spef --out $(ROW)/sta_kit.json)
	@$(call timed,row bench at trtol 0.1,$(PYTHON) -m jetboothtile.row bench --design ours --style rc --trtol 0.1 \
	    --work build/row_tight --out $(ROW)/ours_tight.json)
	$(PYTHON) -m jetboothtile.row record

# Write doc/row_study.md again from `make row` and the committed kit record
row-study: row
	$(PYTHON) -m jetboothtile.row study

test: pytest signoff

pytest: char kit-point row neg
	@$(call timed,pytest,$(PYTHON) -m pytest -v tests)

# Sign-off of the leaf library at every corner: corners.toml includes cells.toml and adds the cold ones
signoff: cells char
	@$(call timed,signoff corners.toml,signoff run signoff/corners.toml)

corners: signoff

clean:
	rm -rf build
