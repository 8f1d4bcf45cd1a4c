PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = translinear_divider
SOURCES = $(wildcard zamtranslinear/*.py)
export PYTHONPATH := $(CURDIR)

.PHONY: all layouts benches test signoff clean

all: layouts benches

layouts: $(CELLS:%=build/gds/%.gds)

# Magic loads an existing .mag before painting, so every build starts from an empty cell.
build/gds/%.gds: cells/%.py cells/%.spice $(SOURCES)
	rm -f build/mag/$*.mag $@
	$(PYTHON) cells/$*.py build
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$*.tcl > ../$*.magic.log 2>&1 </dev/null
	@if grep -qi "^error" build/$*.magic.log; then grep -i "^error" build/$*.magic.log; exit 1; fi
	test -s $@

benches:
	$(PYTHON) -m zamtranslinear.benches build/benches

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/divider.toml

clean:
	rm -rf build
