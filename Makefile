PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS = memristor readout
DRAWN = memristor
BENCHES = idle sine lobe retention psrr loop
SOURCES = $(wildcard assmeris/*.py assmeris/*/*.py templates/*.j2 templates/*/*.j2)
SCHEMATICS = $(CELLS:%=build/spice/%.spice)
LAYOUTS = $(DRAWN:%=build/gds/%.gds)
DECKS = $(BENCHES:%=build/benches/%.sp)

.PHONY: all views signoff test guard clean review-cases gmin-check sizing devices published sweeps disturb conductance choices loop-step
.DELETE_ON_ERROR:
.SECONDARY:

all: signoff

views: $(SCHEMATICS) $(LAYOUTS) $(DECKS)

build/spice/%.spice build/tcl/%.tcl: $(SOURCES)
	$(PYTHON) -m assmeris build $*

# The read-out has no layout yet, so its build writes the schematic alone.
build/spice/readout.spice: $(SOURCES)
	$(PYTHON) -m assmeris build readout

build/benches/%.sp build/benches/%.json: $(SOURCES)
	$(PYTHON) -m assmeris benches $*

build/gds/%.gds: build/tcl/%.tcl
	cd build && $(MAGIC) tcl/$*.tcl < /dev/null > $*.magic.log 2>&1 || (tail -20 $*.magic.log; exit 1)
	test -s $@

signoff: views
	signoff run signoff/synapse.toml

test:
	$(PYTHON) -m pytest -q tests

guard: $(SCHEMATICS) $(LAYOUTS)
	$(PYTHON_EXE) -m assmeris.measure.guard $(DRAWN)

clean:
	rm -rf build

review-cases: build/spice/memristor.spice
	$(PYTHON) characterisation/review_cases/run.py

# The characterisation runners take this netlist only while `make -q` finds it up to date, so it names the cell's
# own sources besides the views built from them.
EXTRACTION_SOURCES = assmeris/cells/memristor.py templates/memristor.spice.j2 $(wildcard assmeris/layout/*.py)

build/extracted/memristor.spice: build/spice/memristor.spice build/gds/memristor.gds $(EXTRACTION_SOURCES)
	signoff extract signoff/synapse.toml memristor

gmin-check: build/extracted/memristor.spice
	$(PYTHON) characterisation/gmin/run.py

# SIZING STUDY
# Each runner writes the results.md of its folder; doc/sizing.rst draws on all of them.
sizing: devices published sweeps disturb conductance choices

devices:
	$(PYTHON) characterisation/devices/run.py

published: $(SCHEMATICS)
	$(PYTHON) characterisation/published/run.py

sweeps: build/extracted/memristor.spice
	$(PYTHON) characterisation/sweeps/run.py

disturb: build/extracted/memristor.spice
	$(PYTHON) characterisation/disturb/run.py

conductance: build/extracted/memristor.spice
	$(PYTHON) characterisation/conductance/run.py

choices: build/extracted/memristor.spice
	$(PYTHON) characterisation/choices/run.py

# READ-OUT
loop-step: build/extracted/memristor.spice
	$(PYTHON) characterisation/loop_step/run.py
