# Falran: set-up, the project's own tests, and the sign-off run.
#   make signoff   set up, then run the whole sign-off (prints its wall time and the pending list)
#   make test      the project's own tests (measurement code)
#   make layout    the drawn tile, build/gds/falran_tile.gds (layout/tile.py)

SHELL := bash
PYTHON ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: setup test signoff sim plots clean layout

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

test: setup
	$(VENV)/bin/python -m pytest -q tests

# The sign-off: only a last line of SIGNOFF PASS is signed off; OPEN means every miss is on signoff/pending.
signoff: setup layout
	@start=$$(date +%s); \
	signoff run signoff/falran.toml; status=$$?; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	exit $$status

# The drawn tile: klayout.db with the kit's technology, no user settings needed (CI runs it with an empty HOME).
layout: build/gds/falran_tile.gds

build/gds/falran_tile.gds: layout/tile.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tile.py -rd out=$@

# One bench at one corner while designing: make sim BENCH=cycles CORNER=tt
sim: setup
	signoff sim signoff/falran.toml $(BENCH) --corner $(or $(CORNER),tt)

# The datasheet's plots (docs/*.png) from the last sign-off run's folders.
plots: setup
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements-plots.txt
	$(VENV)/bin/python tools/plots.py

clean:
	rm -rf build
