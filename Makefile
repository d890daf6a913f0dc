# jetboothtile build and test

PYTHON ?= python3
CELLS_OUT := build/cells
LEF_OUT := build/lef/jetboothtile.lef

.PHONY: all cells lef test pytest signoff corners clean

all: cells

# Draw every cell and its library LEF
cells:
	$(PYTHON) -m jetboothtile.cli cells --out $(CELLS_OUT) --lef $(LEF_OUT)

# Refresh the committed LEF from the drawn layouts
lef: cells
	cp $(LEF_OUT) lef/jetboothtile.lef

test: pytest signoff corners

pytest:
	$(PYTHON) -m pytest -v tests

# Sign-off of the leaf library at tt and ss
signoff: cells
	signoff run signoff/cells.toml

# The same with the cold slow and cold fast corners added
corners: cells
	signoff run signoff/corners.toml

clean:
	rm -rf build
