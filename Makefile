# jetboothtile build and test

PYTHON ?= python3
CELLS_OUT := build/cells
LEF_OUT := build/lef/jetboothtile.lef

# run a step and print its elapsed time, keeping its exit status
timed = start=$$(date +%s); $(2); status=$$?; echo "=== $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells lef test pytest signoff corners clean

all: cells

# Draw every cell and its library LEF
cells:
	@$(call timed,draw cells,$(PYTHON) -m jetboothtile.cli cells --out $(CELLS_OUT) --lef $(LEF_OUT))

# Refresh the committed LEF from the drawn layouts
lef: cells
	cp $(LEF_OUT) lef/jetboothtile.lef

test: pytest signoff corners

pytest:
	@$(call timed,pytest,$(PYTHON) -m pytest -v tests)

# Sign-off of the leaf library at tt and ss
signoff: cells
	@$(call timed,signoff cells.toml,signoff run signoff/cells.toml)

# The same with the cold slow and cold fast corners added
corners: cells
	@$(call timed,signoff corners.toml,signoff run signoff/corners.toml)

clean:
	rm -rf build
