# Falran: set-up, the project's own tests, and the sign-off run.
#   make signoff   set up, then run the whole sign-off, both configurations (prints the wall times and the pending list)
#   make test      the project's own tests (model, measurement code, cocotb cases, the drawn blocks' diffusion)
#   make layout    the drawn blocks, build/gds/falran_{tile,nwbias,clktree}.gds (layout/*.py)

SHELL := bash
PYTHON ?= /usr/bin/python3
VENV := build/venv
# The drawn blocks: layout/NAME.py for NAME in DRAWN (set before the rules that list them).
DRAWN := tile nwbias clktree
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: setup test signoff sim plots clean layout

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# The tests read the drawn blocks and their extractions (design-review D38: tests/test_diffusion.py).
test: setup layout $(DRAWN:%=build/extracted/falran_%.spice)
	$(VENV)/bin/python -m pytest -q -rx tests

# A drawn block as signoff extracts it (Magic, capacitance only), for the diffusion count's comparison.
build/extracted/falran_%.spice: build/gds/falran_%.gds signoff/falran_tile.toml
	signoff extract signoff/falran_tile.toml falran_$*

# The sign-off: only a last line of SIGNOFF PASS is signed off; OPEN means every miss is on signoff/pending.
# Both configurations at once, so that the tile's runs fill the cores that the macro's long tail leaves
# idle: the macro (signoff/falran.toml) in the foreground, the drawn tile (signoff/falran_tile.toml)
# beside it with its output kept in build/signoff-tile.log and printed when it ends.
signoff: setup layout
	@start=$$(date +%s); \
	( signoff run signoff/falran_tile.toml > build/signoff-tile.log 2>&1; echo $$? > build/signoff-tile.rc ) & \
	signoff run signoff/falran.toml; status=$$?; \
	echo "signoff wall time, macro: $$(( $$(date +%s) - start )) s"; \
	wait; tile=$$(cat build/signoff-tile.rc); \
	echo "--- signoff run signoff/falran_tile.toml ---"; cat build/signoff-tile.log; \
	echo "signoff wall time, both: $$(( $$(date +%s) - start )) s"; \
	echo "--- each bench's share (tools/shares.py, from the run folders) ---"; \
	$(VENV)/bin/python tools/shares.py build/signoff/falran build/signoff/falran_tile; shares=$$?; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	[ $$status -eq 0 ] && [ "$$tile" = 0 ] && [ $$shares -eq 0 ]

# The drawn blocks: klayout.db with the kit's technology, no user settings needed (CI runs it with an
# empty HOME). layout/NAME.py draws build/gds/falran_NAME.gds (DRAWN, set at the top).
layout: $(DRAWN:%=build/gds/falran_%.gds)

build/gds/falran_%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd out=$@

# One bench at one corner while designing: make sim BENCH=cycles CORNER=tt
sim: setup
	signoff sim signoff/falran.toml $(BENCH) --corner $(or $(CORNER),tt)

# The datasheet's plots (docs/*.png) from the last sign-off run's folders.
plots: setup
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements-plots.txt
	$(VENV)/bin/python tools/plots.py

clean:
	rm -rf build
