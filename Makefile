PYTHON = .venv/bin/python
VENV = .venv/.installed
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = translinear_divider
SOURCES = $(addprefix zamtranslinear/,magic.py rules.py primitives.py cell.py patterns.py devices.py netlist.py periphery.py)
SUBCELLS = translinear_core translinear_bias
export PYTHONPATH := $(CURDIR)

.PHONY: all layouts benches test ringcheck signoff datasheet clean

all: layouts benches

$(VENV): pyproject.toml
	test -x $(PYTHON) || python3.11 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -e .
	touch $@

layouts: $(CELLS:%=build/gds/%.gds)

# Magic loads an existing .mag before painting, so every build starts from an empty cell.
build/gds/%.gds: cells/%.py cells/%.spice $(SUBCELLS:%=cells/%.py) $(SOURCES) | $(VENV)
	rm -f build/mag/$*.mag $(SUBCELLS:%=build/mag/%.mag) $@
	$(PYTHON) cells/$*.py build
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$*.tcl > ../$*.magic.log 2>&1 </dev/null
	@if grep -qi "^error" build/$*.magic.log; then grep -i "^error" build/$*.magic.log; exit 1; fi
	test -s $@

# The layout recipe writes the deep n-well tubs that the benches add as junction diodes.
benches: layouts $(VENV)
	$(PYTHON) -m zamtranslinear.benches build/benches build/tubs/translinear_divider.txt
	$(PYTHON) -m zamtranslinear.benches --block hmean build/benches/hmean cells/harmonic_mean3.tubs

test: $(VENV) ringcheck
	$(PYTHON) -m pytest -q

ringcheck: layouts
	$(PYTHON) checks/ring_check.py build/gds/translinear_divider.gds

signoff: all
	signoff run signoff/divider.toml
	signoff run signoff/hmean.toml

# Reads the last whole signoff run of the same layout from build/signoff/divider.
datasheet: all
	signoff sim signoff/divider.toml transfer --corner tt
	$(PYTHON) -m zamtranslinear.datasheet

clean:
	rm -rf build
