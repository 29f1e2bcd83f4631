# caltaper build, tests and the typical run

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAF_CELLS := ct_rx ct_latch ct_gate ct_path
NETLISTS := $(LEAF_CELLS:%=build/netlist/%.spice)

.PHONY: all venv netlists test typical clean

all: venv netlists

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test,plot]"
	touch $@

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder, and parallel runs need the in-memory undo
build/netlist/%.spice: xschem/%.sch
	mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(abspath build/netlist) -N $*.xschem.spice $<
	test -s build/netlist/$*.xschem.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/netlist/$*.xschem.spice > $@
	grep -q '^\.subckt $* ' $@

test: all
	$(PY) -m pytest -q

typical: all
	signoff sim signoff/caltaper.toml pulses --corner tt
	signoff sim signoff/caltaper.toml filter --corner tt

clean:
	rm -rf build
