PYTHON ?= python3
USHER = $(PYTHON) -m usher.cli

.PHONY: cells test signoff views clean

# the module form runs the usher of this tree, also in signoff's fault copies
cells:
	$(USHER) cell --all --out build

test:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/usher.toml

views: cells
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/

clean:
	rm -rf build
