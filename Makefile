CORNER ?= tt
SEEDS ?= 40
PYTHON ?= python3

# supply and temperature default to the corner's own
AT = $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

.PHONY: read margins window crossings layout column model seq vectors test signoff check

# the read and sense benches simulate the extracted column
read: layout
	$(PYTHON) benches/target.py read --corner $(CORNER) $(AT)

margins: layout
	$(PYTHON) benches/target.py margins --seeds $(SEEDS)

window:
	$(PYTHON) benches/target.py window --corner $(CORNER) $(AT)

crossings: layout
	$(PYTHON) benches/crossings.py

# magic exits 0 even when the script stops, so every cell's GDS is checked for
layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/esswin_column.tcl </dev/null >build/layout/magic.log 2>&1
	@for cell in bitcell precharge comparator column; do \
		test -s build/layout/esswin_$$cell.gds || { tail -20 build/layout/magic.log; exit 1; }; \
	done

column: layout
	signoff run signoff/column.toml -j 3

model seq:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

vectors:
	$(PYTHON) benches/make_vectors.py

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/column.toml -j $$(nproc)
	signoff run signoff/esswin.toml -j $$(nproc)

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending
