# jetboothtile build and test

PYTHON ?= python3
CELLS_OUT := build/cells
LEF_OUT := build/lef/jetboothtile.lef

.PHONY: all cells lef test pytest signoff clean

all: cells

# Draw every cell and its library LEF
cells:
	$(PYTHON) -m jetboothtile.cli cells --out $(CELLS_OUT) --lef $(LEF_OUT)

# Refresh the committed LEF from the drawn layouts
lef: cells
	cp $(LEF_OUT) lef/jetboothtile.lef

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/cells.toml

clean:
	rm -rf build
