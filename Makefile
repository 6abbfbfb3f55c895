# doltile

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BLOCK := designs.vga.cells
CONFIG := signoff/vga.toml
LOCK ?= ../shared/lock
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all views test check check-layout gmid-tables sizing sizing-search sizing-report signoff pending lock tools clean

all: views

# Python packages, in a virtual environment of the project's own
$(VENV)/installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

views: $(VENV)/installed
	rm -rf build/gds build/spice build/placement build/lef build/routes
	$(PY) -m doltile.build $(BLOCK) --out build

test: $(VENV)/installed
	$(PY) -m pytest tests

# Kit sweeps for the sizing, one ngspice run at a time
gmid-tables: $(VENV)/installed
	$(PY) -m doltile.gmid --out data/gmid --work build/gmid

# Chain of the chosen sizing at every corner and crossing, with its hand figures
sizing: $(VENV)/installed
	$(PY) -m designs.vga.sizing check --out build/sizing/check

# The search behind the chosen sizing, outside CI
sizing-search: $(VENV)/installed
	$(PY) -m designs.vga.search --out build/sizing/search

# Tables of doc/sizing.rst
sizing-report: $(VENV)/installed
	$(PY) -m designs.vga.sizing check --out build/sizing/check --report
	$(PY) -m designs.vga.sizing law --out build/sizing/law --report
	$(PY) -m designs.vga.sizing front --report

# Symmetry and guard-ring checks on what build/ holds now
check-layout: $(VENV)/installed
	$(PY) -m doltile.checks --build build

# Run sign-off even when the layout checks fail, so that one run shows both
check: tools test views
	@status=0; $(MAKE) --no-print-directory check-layout || status=$$?; \
	$(MAKE) --no-print-directory sizing || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Copy the locked limits while working; CI never reads the lock's folder
lock:
	rsync -rl --exclude pending $(LOCK)/ .
	signoff lock

tools:
	@for tool in ngspice magic netgen klayout openvaf signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }

clean:
	rm -rf build
