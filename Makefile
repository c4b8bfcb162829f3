PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS = memristor readout
DRAWN = memristor readout
BENCHES = idle sine lobe retention psrr loop
SOURCES = $(filter-out templates/characterisation/%,$(wildcard assmeris/*.py assmeris/*/*.py templates/*.j2 \
	templates/*/*.j2))
SCHEMATICS = $(CELLS:%=build/spice/%.spice)
LAYOUTS = $(DRAWN:%=build/gds/%.gds)
DECKS = $(BENCHES:%=build/benches/%.sp)

.PHONY: all views signoff test guard clean review-cases gmin-check sizing devices published sweeps conductance disturb \
	idle-mismatch leakage hold decay loop-step readout-study readout readout-offset readout-noise readout-program readout-sizing \
	readout-extracted
.DELETE_ON_ERROR:
.SECONDARY:

all: signoff

views: $(SCHEMATICS) $(LAYOUTS) $(DECKS)

build/spice/%.spice build/tcl/%.tcl: $(SOURCES)
	$(PYTHON) -m assmeris build $*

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


# The characterisation runners take this netlist only while `make -q` finds it up to date, so it names the cell's
# own sources besides the views built from them.
EXTRACTION_SOURCES = assmeris/cells/memristor.py templates/memristor.spice.j2 $(wildcard assmeris/layout/*.py)
READOUT_SOURCES = assmeris/cells/readout.py templates/readout.spice.j2 $(wildcard assmeris/layout/*.py)

build/extracted/memristor.spice: build/spice/memristor.spice build/gds/memristor.gds $(EXTRACTION_SOURCES)
	signoff extract signoff/synapse.toml memristor

build/extracted/readout.spice: build/spice/readout.spice build/gds/readout.gds $(READOUT_SOURCES)
	signoff extract signoff/synapse.toml readout

# CHARACTERISATION
# Each runner writes the results.md of its folder; doc/sizing.rst draws on all of them. The disturb runner reads G
# and its slope from the conductance table, which must come from the same extraction.
sizing: devices published sweeps conductance disturb idle-mismatch leakage hold decay review-cases gmin-check loop-step

review-cases: build/spice/memristor.spice
	$(PYTHON) characterisation/review_cases/run.py

gmin-check: build/extracted/memristor.spice
	$(PYTHON) characterisation/gmin/run.py

devices:
	$(PYTHON) characterisation/devices/run.py

published: $(SCHEMATICS)
	$(PYTHON) characterisation/published/run.py

sweeps: build/extracted/memristor.spice
	$(PYTHON) characterisation/sweeps/run.py

conductance: build/extracted/memristor.spice
	$(PYTHON) characterisation/conductance/run.py

disturb: build/extracted/memristor.spice conductance
	$(PYTHON) characterisation/disturb/run.py

idle-mismatch: build/extracted/memristor.spice
	$(PYTHON) characterisation/idle_mismatch/run.py

leakage:
	$(PYTHON) characterisation/leakage/run.py

hold: build/extracted/memristor.spice
	$(PYTHON) characterisation/hold/run.py

decay: build/extracted/memristor.spice $(SCHEMATICS)
	$(PYTHON) characterisation/decay/run.py

# READ-OUT
# doc/readout.rst draws on these four and on loop-step.
readout-study: readout readout-extracted readout-offset readout-noise readout-program

loop-step: build/extracted/memristor.spice
	$(PYTHON) characterisation/loop_step/run.py

readout: build/extracted/memristor.spice
	$(PYTHON) characterisation/readout/run.py

readout-extracted: build/extracted/memristor.spice build/extracted/readout.spice
	$(PYTHON) characterisation/readout/run.py --extracted

readout-offset: build/extracted/memristor.spice
	$(PYTHON) characterisation/readout_offset/run.py

readout-noise: build/extracted/memristor.spice
	$(PYTHON) characterisation/readout_noise/run.py

readout-program: build/extracted/memristor.spice
	$(PYTHON) characterisation/readout_program/run.py

readout-sizing: build/extracted/memristor.spice
	$(PYTHON) characterisation/readout_sizing/run.py
