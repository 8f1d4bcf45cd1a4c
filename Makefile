PYTHON = .venv/bin/python
VENV = .venv/.installed
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = translinear_divider harmonic_mean3
SOURCES = $(addprefix zamtranslinear/,magic.py rules.py primitives.py cell.py patterns.py devices.py netlist.py \
	periphery.py mirror.py assembly.py)
SUBCELLS = translinear_core translinear_bias translinear_core_rail translinear_core_final translinear_bias_final translinear_bias3 \
	translinear_divider_final bias_array
export PYTHONPATH := $(CURDIR)

.PHONY: all layouts benches benches-divider benches-hmean test ringcheck ringcheck-divider ringcheck-hmean signoff datasheet clean

all: layouts benches

$(VENV): pyproject.toml
	test -x $(PYTHON) || python3.11 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -e .
	touch $@

layouts: $(CELLS:%=build/gds/%.gds)

# Magic loads an existing .mag before painting, so every build starts from an empty cell.
build/gds/%.gds: cells/%.py cells/%.spice cells/translinear_divider.spice $(SUBCELLS:%=cells/%.py) $(SOURCES) | $(VENV)
	rm -f build/mag/$*.mag $(SUBCELLS:%=build/mag/%.mag) $@
	$(PYTHON) cells/$*.py build
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$*.tcl > ../$*.magic.log 2>&1 </dev/null
	@if grep -qi "^error" build/$*.magic.log; then grep -i "^error" build/$*.magic.log; exit 1; fi
	test -s $@

# The layout recipe writes the deep n-well tubs that the benches add as junction diodes.
# Each block's faults rebuild that block alone.
benches: benches-divider benches-hmean

benches-divider: build/gds/translinear_divider.gds $(VENV)
	$(PYTHON) -m zamtranslinear.benches build/benches build/tubs/translinear_divider.txt

benches-hmean: build/gds/harmonic_mean3.gds $(VENV)
	$(PYTHON) -m zamtranslinear.benches --block hmean build/benches/hmean build/tubs/harmonic_mean3.txt

test: $(VENV) ringcheck
	$(PYTHON) -m pytest -q

ringcheck: ringcheck-divider ringcheck-hmean

ringcheck-divider: build/gds/translinear_divider.gds
	$(PYTHON) checks/ring_check.py $<

ringcheck-hmean: build/gds/harmonic_mean3.gds
	$(PYTHON) checks/ring_check.py $<

signoff: all
	signoff run signoff/divider.toml
	signoff run signoff/hmean.toml

# Reads the last whole signoff run of the same layout from build/signoff/divider.
datasheet: all
	signoff sim signoff/divider.toml transfer --corner tt
	$(PYTHON) -m zamtranslinear.datasheet

# Reads the last whole signoff run of the same layout from build/signoff/hmean.
.PHONY: datasheet-hmean
datasheet-hmean: all
	signoff sim signoff/hmean.toml transfer --corner tt
	$(PYTHON) -m zamtranslinear.datasheet --block hmean

clean:
	rm -rf build
