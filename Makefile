PYTHON ?= python3
USHER = $(PYTHON) -m usher.cli

.PHONY: cells test signoff views clean review variants extract lib lib-views block setups dyn-rule

# the module form runs the usher of this tree, also in signoff's fault copies
cells:
	$(USHER) cell --all --out build

test:
	$(PYTHON) -m pytest -q tests

# the library's cells as signoff/usher.toml lists them
CELLS = $(shell $(PYTHON) -c "from usher.sizing import library; print(' '.join(library()[0]))")
JOBS ?= $(shell nproc)

extract: cells
	signoff extract signoff/usher.toml $(CELLS) --to build/extracted --out build/signoff-extract

# the committed library is the reference whose figures the searches start from
lib: extract
	$(USHER) lib --corner tt,ss --jobs $(JOBS) --reference lib

# every setup of build/char at both loads and 30 % short, by the project's own definition
setups:
	$(USHER) setups --corner tt,ss

# every setup_rising point of build/char after both histories and with a 50 ns evaluation: Y
# must be right in each (runs/char/dyn_rule.txt is the same run with --hot)
dyn-rule:
	mkdir -p build
	$(PYTHON) benches/char/dyn_rule.py --corner tt,ss --jobs $(JOBS) > build/dyn_rule.txt \
		|| { cat build/dyn_rule.txt; exit 1; }
	head -40 build/dyn_rule.txt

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

# the first routed block: the carry network at one bit, from the first five cells
BITS ?= 1
BLOCK = build/block
BLOCK_CELLS = $(filter-out TAP,$(CELLS)) TAP
KIT = $(PDK_ROOT)/ihp-sg13g2

block: cells
	$(USHER) block cla --bits $(BITS) --carries --out $(BLOCK)
	$(USHER) block sim --bits $(BITS) --carries --netlist $(BLOCK)/cla$(BITS).v --work $(BLOCK)/sim
	BLOCK_VARS=$(BLOCK)/cla$(BITS).flow.tcl BLOCK_NETLIST=$(BLOCK)/cla$(BITS).v BLOCK_OUT=$(BLOCK) \
		USHER_LEF=build/lef openroad -no_init -exit flow/block.tcl > $(BLOCK)/openroad.log 2>&1 \
		|| { tail -20 $(BLOCK)/openroad.log; exit 1; }
	$(PYTHON) flow/merge.py $(BLOCK)/cla$(BITS).def --map $(KIT)/libs.tech/klayout/tech/sg13g2.map \
		--lef $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef build/lef/usher_site.lef \
		$(BLOCK_CELLS:%=build/lef/%.lef) --gds $(BLOCK_CELLS:%=build/gds/%.gds) --out $(BLOCK)/cla$(BITS).gds
	for corner in tt ss; do \
		STA_DESIGN=cla$(BITS) STA_CORNER=$$corner STA_LIB=lib/usher_$$corner.lib \
			STA_NETLIST=$(BLOCK)/cla$(BITS).routed.v STA_SPEF=$(BLOCK)/cla$(BITS).spef \
			STA_REPORT=$(BLOCK)/cla$(BITS).sta_$$corner.txt sta -no_init -exit flow/sta.tcl \
			> $(BLOCK)/sta_$$corner.log 2>&1 || { tail -20 $(BLOCK)/sta_$$corner.log; exit 1; }; \
		tail -1 $(BLOCK)/sta_$$corner.log; \
	done
