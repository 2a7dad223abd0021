# kimcoil: `make` builds every layout and netlist from source; `make check` runs every test.
# Needs PDK_ROOT (the kit ihp-sg13g2 under it), xschem and signoff on PATH.

PYTHON  ?= python3
VENV    := .venv
# python on this tree's own sources, ahead of the venv's editable install (it points at one checkout)
PY      := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
# one BLAS thread a process: the cross-section solves (kimcoil.fd2d) run one SuperLU each
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
CELLS   := spiral_tank spiral_sym spiral_sym3 spiral_sq spiral_oct
# MIM arrays (kimcoil.layout.mim) and cross-coupled pairs (kimcoil.layout.ccpair); signoff/primitives.toml
ARRAYS  := capbank4_array
PAIRS   := ccpair_n ccpair_p
# the bank's switches alone (kimcoil.layout.switch) and the switched bank (kimcoil.layout.bank)
SWITCHES := swbank4
BANKS   := capbank4
SRC     := $(wildcard kimcoil/*.py kimcoil/*/*.py kimcoil/data/*.npz)

GDS     := $(CELLS:%=build/gds/%.gds)
GEOM    := $(CELLS:%=build/geom/%.json)
ARRAY_GDS  := $(ARRAYS:%=build/gds/%.gds)
ARRAY_GEOM := $(ARRAYS:%=build/geom/%.json)
PAIR_GDS   := $(PAIRS:%=build/gds/%.gds)
PAIR_GEOM  := $(PAIRS:%=build/geom/%.json)
MOS_CELLS  := $(PAIRS) $(SWITCHES) $(BANKS)
MOS_GDS    := $(MOS_CELLS:%=build/gds/%.gds)
MOS_GEOM   := $(MOS_CELLS:%=build/geom/%.json)
NETS    := $(CELLS:%=build/cells/%.spice) $(ARRAYS:%=build/cells/%.spice) $(MOS_CELLS:%=build/cells/%.spice)
MODELS  := build/models/series_library.spice $(CELLS:%=build/models/%_pi.spice)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
ARRAY_EXTRACTED := $(ARRAYS:%=build/extracted/%.spice) $(BANKS:%=build/extracted/%.spice)
TMPL    := $(wildcard kimcoil/templates/*.j2)

.PHONY: all venv gds netlists models extract docs tables test check-layout signoff pending check clean
.DELETE_ON_ERROR:

all: gds netlists models extract

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: kimcoil reads the kit ihp-sg13g2 under it" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --upgrade pip
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

# layout and geometry record of each cell, from its design file (kimcoil.layout): spirals by
# kimcoil.layout.spiral, MIM arrays by kimcoil.layout.mim (an explicit rule each)
gds: $(GDS) $(GEOM) $(ARRAY_GDS) $(ARRAY_GEOM) $(MOS_GDS) $(MOS_GEOM)
build/gds/%.gds build/geom/%.json: design/%.toml $(SRC) $(VENV)/.done
	$(PY) -m kimcoil.layout.spiral $< build
define ARRAY_RULE
build/gds/$(1).gds build/geom/$(1).json &: design/$(1).toml $$(SRC) $$(VENV)/.done
	$$(PY) -m kimcoil.layout.mim $$< build
endef
$(foreach a,$(ARRAYS),$(eval $(call ARRAY_RULE,$(a))))
define PAIR_RULE
build/gds/$(1).gds build/geom/$(1).json &: design/$(1).toml $$(SRC) $$(VENV)/.done
	$$(PY) -m kimcoil.layout.ccpair $$< build
endef
$(foreach a,$(PAIRS),$(eval $(call PAIR_RULE,$(a))))
define SWITCH_RULE
build/gds/$(1).gds build/geom/$(1).json &: design/$(1).toml $$(SRC) $$(VENV)/.done
	$$(PY) -m kimcoil.layout.switch $$< build
endef
$(foreach a,$(SWITCHES),$(eval $(call SWITCH_RULE,$(a))))
define BANK_RULE
build/gds/$(1).gds build/geom/$(1).json &: design/$(1).toml $$(SRC) $$(VENV)/.done
	$$(PY) -m kimcoil.layout.bank $$< build
endef
$(foreach a,$(BANKS),$(eval $(call BANK_RULE,$(a))))

# schematic netlists (xschem, drawn apart from the layout); xschem wants ~/.xschem
netlists: $(NETS)
build/cells/%.spice: cells/%.sch cells/*.sym cells/xschemrc
	@mkdir -p build/cells "$$HOME/.xschem"
	rm -f $@
	xschem --rcfile cells/xschemrc --tcl 'set undo_type memory' -n -s -q -x -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@" >&2; rm -f $@; exit 1; }

# pi model of each cell over its shield, and the series library of all (kimcoil.model, kimcoil.netlist)
models: $(MODELS)
$(MODELS) &: $(GEOM) $(SRC) $(TMPL)
	$(PY) -m kimcoil.netlist $(GEOM) build/models

# own extraction of each spiral cell, signoff's pex `extracted` (kimcoil.pex, architecture sec. 8): the
# pi's shunt C and R beside the kit device line, Magic's capacitance of the cell without its spiral from
# `signoff extract` on the helper signoff/spirals_rest.toml; the series branch is build/models/series_library.spice
extract: $(EXTRACTED) $(ARRAY_EXTRACTED)
$(EXTRACTED): build/extracted/%.spice: build/gds/%.gds build/geom/%.json build/cells/%.spice build/models/series_library.spice signoff/spirals_rest.toml $(SRC) $(TMPL)
	$(PY) -m kimcoil.pex $*

# the MIM arrays' and the switched bank's extraction is Magic's, as signoff's pex and benches read it (`signoff extract`)
$(ARRAY_EXTRACTED): build/extracted/%.spice: build/gds/%.gds build/cells/%.spice signoff/primitives.toml
	signoff extract signoff/primitives.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@" >&2; exit 1; }

# generated reports, committed (tests/test_formulas_report.py, tests/test_model_report.py hold them current)
# the cross-section tables (kimcoil.tables: Rs; kimcoil.shunt_table: the shunt), committed: run again
# when the ITF, a solver or a grid change (kimcoil.model refuses a stale table and names this target)
tables: $(VENV)/.done
	$(PY) -m kimcoil.tables kimcoil/data/xsection.npz
	$(PY) -m kimcoil.shunt_table kimcoil/data/shunt.npz

docs: doc/reports/formulas.rst doc/reports/model.rst
doc/reports/formulas.rst: $(SRC) $(VENV)/.done
	$(PY) -m kimcoil.docs.formulas $@
doc/reports/model.rst: design/spiral_tank.toml $(SRC) $(TMPL) $(VENV)/.done
	$(PY) -m kimcoil.docs.model design/spiral_tank.toml $@
# optimiser report (kimcoil.docs.optimiser: searches take minutes; tests/test_optimiser_report.py holds it current)
docs: doc/reports/optimiser.rst
doc/reports/optimiser.rst: design/spiral_tank.toml doc/reports/optimiser/tank_probe.spice doc/reports/optimiser/bench.json $(SRC) $(VENV)/.done
	$(PY) -m kimcoil.docs.optimiser $@
# characterisation of the MIM array (kimcoil.docs.capbank: signoff sim of benches/capbank4_array.sp at
# tt, ss, ff on signoff's extraction; tests/test_capbank_report.py holds it current)
docs: doc/reports/capbank4_array.rst
doc/reports/capbank4_array.rst: build/gds/capbank4_array.gds build/cells/capbank4_array.spice benches/capbank4_array.sp signoff/primitives.toml $(SRC) $(VENV)/.done
	$(PY) -m kimcoil.docs.capbank $@
# Release 2's studies and characterisations (each generator has a --record mode that renders its
# committed runs.json; tests/test_*_report.py and test_core_sizing.py, test_bank_sizing.py hold them current)
docs: doc/reports/core_sizing.rst doc/reports/pairs.rst doc/reports/bank_sizing.rst doc/reports/bank.rst
doc/reports/core_sizing.rst: design/core_sizing.toml design/spiral_tank.toml $(SRC) $(TMPL) $(VENV)/.done
	$(PY) -m kimcoil.docs.core_sizing $@
doc/reports/pairs.rst: $(PAIRS:%=build/gds/%.gds) $(PAIRS:%=build/cells/%.spice) signoff/primitives.toml $(SRC) $(VENV)/.done
	$(PY) -m kimcoil.docs.pairs $@
doc/reports/bank_sizing.rst: design/capbank4.toml $(SRC) $(TMPL) $(VENV)/.done
	$(PY) -m kimcoil.docs.bank_sizing $@
doc/reports/bank.rst: build/gds/capbank4.gds build/cells/capbank4.spice benches/bank.sp signoff/primitives.toml $(SRC) $(VENV)/.done
	$(PY) -m kimcoil.docs.bank $@
# silicon report (kimcoil.docs.silicon: the pi against the vendor's measured L3 2n0, architecture sec. 6a;
# tests/test_silicon.py holds it current); plots in doc/reports/silicon/
SILICON_FIX := $(addprefix tests/fixtures/ihp-inductor-l3-2n0/,two-port-die-x2y7.s2p two-port-die-x5y8.s2p differential-die-x2y7.s1p differential-die-x5y8.s1p)
docs: doc/reports/silicon.rst
doc/reports/silicon.rst: $(SILICON_FIX) tests/cases/silicon/l3_2n0.toml tests/cases/silicon/l3_2n0_vendor.json $(SRC) $(VENV)/.done
	$(PY) -m kimcoil.docs.silicon $@

test: all
	$(VENV)/bin/pytest -q

# own layout checks on every built cell (doc/checks.rst): shield loops inside the IND marker
# (kimcoil.checks.shield_loop, the spirals), guard rings round the transistors found in the drawing
# (kimcoil.checks.guard_ring, every cell), the kit's LU.b and wide-line spaces measured apart from
# its deck (kimcoil.checks.rules, every cell), and each MOS device's fingers against its schematic
# (kimcoil.checks.fingers, every cell with MOS); each cell is judged, then the target fails if any did
ALL_CELLS := $(CELLS) $(ARRAYS) $(MOS_CELLS)
check-layout: $(GDS) $(GEOM) $(ARRAY_GDS) $(MOS_GDS) $(MOS_CELLS:%=build/cells/%.spice)
	@$(PY) -c 'import kimcoil; print("check-layout: kimcoil from", kimcoil.__path__[0])'
	@rc=0; for c in $(CELLS); do $(PY) -m kimcoil.checks.shield_loop build/gds/$$c.gds build/geom/$$c.json || rc=1; done; \
	for c in $(ALL_CELLS); do $(PY) -m kimcoil.checks.guard_ring build/gds/$$c.gds || rc=1; done; \
	for c in $(ALL_CELLS); do $(PY) -m kimcoil.checks.rules build/gds/$$c.gds || rc=1; done; \
	for c in $(MOS_CELLS); do $(PY) -m kimcoil.checks.fingers build/gds/$$c.gds build/cells/$$c.spice || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending (open rows) =="
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# signoff's verdict on each configuration: PASS or OPEN (every failure on the pending list) exit 0,
# FAIL or ERROR fail; both run, then the target fails if either did
SIGNOFF := signoff/spirals.toml signoff/primitives.toml
signoff: all
	@rc=0; for c in $(SIGNOFF); do echo "== signoff run $$c =="; signoff run $$c || rc=1; done; exit $$rc

check: all test check-layout pending signoff

clean:
	rm -rf build
