PYTHON ?= python3
USHER = $(PYTHON) -m usher.cli

.PHONY: cells test signoff views clean review variants extract lib lib-views

# the module form runs the usher of this tree, also in signoff's fault copies
cells:
	$(USHER) cell --all --out build

test:
	$(PYTHON) -m pytest -q tests

# the library's cells as signoff/usher.toml lists them
CELLS = $(shell $(PYTHON) -c "from usher.cli import library_cells; print(' '.join(library_cells()))")
JOBS ?= $(shell nproc)

extract: cells
	signoff extract signoff/usher.toml $(CELLS) --to build/extracted --out build/signoff-extract

lib: extract
	$(USHER) lib --corner tt,ss --jobs $(JOBS)

lib-views:
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

signoff: cells
	signoff run signoff/usher.toml

# width variants of the PCells, with a TAP for the DRC rows; not library cells
variants:
	$(USHER) cell --all --cells tests/cases/variants --out build/variants
	$(USHER) cell TAP --out build/variants

views: cells
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/

clean:
	rm -rf build

# decks of the second plan review, on the extracted cells
review: cells
	signoff extract signoff/usher.toml ANT_BUF_X1 ANT_OR2_X1 --to build/extracted --out build/signoff-extract
	mkdir -p build/review
	cp benches/review/*.sp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
	cd build/review && for deck in *.sp; do PDK=ihp-sg13g2 ngspice -b $$deck > $${deck%.sp}.log 2>&1 || exit 1; done
