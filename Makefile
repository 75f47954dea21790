CORNER ?= tt
SEEDS ?= 40
PYTHON ?= python3

# supply and temperature default to the corner's own
AT = $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

.PHONY: read margins window column model seq vectors test signoff check

read:
	$(PYTHON) benches/target.py read --corner $(CORNER) $(AT)

margins:
	$(PYTHON) benches/target.py margins --seeds $(SEEDS)

window:
	$(PYTHON) benches/target.py window --corner $(CORNER) $(AT)

column model seq:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

vectors:
	$(PYTHON) benches/make_vectors.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/esswin.toml -j $$(nproc)

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending
