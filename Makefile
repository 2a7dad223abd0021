# kimcoil: `make` builds every layout and netlist from source; `make check` runs every test.
# Needs PDK_ROOT (the kit ihp-sg13g2 under it), xschem and signoff on PATH.

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CELLS   := spiral_sym spiral_sym3
SRC     := $(wildcard kimcoil/*.py kimcoil/*/*.py)

GDS     := $(CELLS:%=build/gds/%.gds)
GEOM    := $(CELLS:%=build/geom/%.json)
NETS    := $(CELLS:%=build/cells/%.spice)

.PHONY: all venv gds netlists test signoff pending check clean
.DELETE_ON_ERROR:

all: gds netlists

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: kimcoil reads the kit ihp-sg13g2 under it" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --upgrade pip
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

# layout and geometry record of each cell, from its design file (kimcoil.layout)
gds: $(GDS) $(GEOM)
build/gds/%.gds build/geom/%.json: design/%.toml $(SRC) $(VENV)/.done
	$(PY) -m kimcoil.layout.spiral $< build

# schematic netlists (xschem, drawn apart from the layout); xschem wants ~/.xschem
netlists: $(NETS)
build/cells/%.spice: cells/%.sch cells/*.sym cells/xschemrc
	@mkdir -p build/cells "$$HOME/.xschem"
	rm -f $@
	xschem --rcfile cells/xschemrc --tcl 'set undo_type memory' -n -s -q -x -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@" >&2; rm -f $@; exit 1; }

test: all
	$(VENV)/bin/pytest -q

pending:
	@echo "== signoff/pending (open rows) =="
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# signoff's verdict: PASS or OPEN (every failure on the pending list) exit 0, FAIL or ERROR fail
signoff: all
	signoff run signoff/spirals.toml

check: all test pending signoff

clean:
	rm -rf build
