# arnbb build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/arnbb.toml
JOBS ?= $(shell nproc)

.SECONDEXPANSION:

.PHONY: main test pytest signoff standin plots layout clean

# whole macro in the buck bench at typical
main:
	$(SIGNOFF) sim $(CONFIG) system --corner tt --out build/main -j 1

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# drawn core, one folder a cell so that generated subcells never collide
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := bias level_shift comparator

layout: $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).mag)

build/layout/%.mag: layout/$$(notdir $$*).tcl
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1
	test -s $@ || { tail -20 $(dir $@)magic.log; exit 1; }

# buck bench with the ideal enhancer at both current extremes
standin:
	mkdir -p build/standin
	cd build/standin && ngspice -b ../../benches/standin.sp > standin.log
	$(PYTHON) -m arnbb.steps build/standin/standin_9p0ma.dat build/standin/standin_11p4ma.dat

# datasheet plot from the main job's waveforms
plots: main
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m arnbb.plots build/main/spec/system/tt/system.dat doc/system_tt.png

clean:
	rm -rf build
