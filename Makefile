# arnbb build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/arnbb.toml
JOBS ?= $(shell nproc)

.SECONDEXPANSION:

.PHONY: main test pytest signoff standin plots layout model crossings trip300 hysteresis delay3sigma cmin cmin_solve shortfiring shortfiring3 rates margin lod clean

# whole macro in the buck bench at typical
main: model
	$(SIGNOFF) sim $(CONFIG) system --corner tt --out build/main -j $(JOBS)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each drawn cell's own too
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout model
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; started=$$(date +%s); \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - started )) s"; \
	done; exit $$status

# drawn core, one folder a cell so that generated subcells never collide
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := bias level_shift comparator

layout: $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).mag)

build/layout/%.mag: layout/$$(notdir $$*).tcl
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1
	test -s $@ || { tail -20 $(dir $@)magic.log; exit 1; }

# Verilog-A model, compiled for ngspice's OSDI loader
model: build/model/arnbb.osdi

build/model/arnbb.osdi: model/arnbb.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# each block's shortest bench at the crossings that the ranges allow, outside CI
CROSSINGS := \
	ss_hot_low_supply:ss_cold:--at,temp=85 \
	ff_cold_high_supply:ff_hot:--at,temp=-40 \
	ff_hot_low_supply:ff_hot:--at,vdd=1.62 \
	ss_cold_high_supply:ss_cold:--at,vdd=1.98 \
	ss_resistors_low:ss_rlow: \
	ff_resistors_high:ff_rhigh:

crossings: layout
	@for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; at=$$(echo $${rest#*:} | tr , ' '); \
	  echo "crossing $$name: corner $$corner $$at"; \
	  $(SIGNOFF) sim crossings/crossings.toml startup shift --corner $$corner $$at --out build/crossings/$$name/blocks -j $(JOBS) || exit 1; \
	  $(SIGNOFF) sim crossings/crossings.toml delay --corner $$corner $$at --at level=0.5,1.3 --out build/crossings/$$name/comparator -j $(JOBS) || exit 1; \
	  $(SIGNOFF) sim crossings/crossings.toml drive --corner $$corner $$at --at vload=0.5,1.3 --out build/crossings/$$name/sources -j $(JOBS) || exit 1; \
	done

# 300-sample trip run at typical, outside CI
TRIP_LEVELS ?= 0.5,1.3

trip300: layout
	$(SIGNOFF) sim $(CONFIG) trip --corner tt --samples 300 --at level=$(TRIP_LEVELS) --out build/trip300 -j $(JOBS)

# total hysteresis at every setting and the detection delay, 30 samples each, outside CI
# signoff sim exits with 1 when a row misses its limit, which these targets record rather than stop on.
SWEEPS := sweeps/sweeps.toml

hysteresis: layout model
	$(SIGNOFF) sim $(SWEEPS) trip --out build/hysteresis -j $(JOBS) || test $$? -eq 1

delay3sigma: layout model
	$(SIGNOFF) sim $(SWEEPS) delay --out build/delay3sigma -j $(JOBS) || test $$? -eq 1

# minimum output capacitance at every setting, outside CI
# The closure current at +3 sigma, the room W at setting 0 with mismatch and the release points at
# the corner feed arnbb.cmin, which then runs the buck bench at the corner and the capacitance
# under test until the fixed point moves by less than 2%.
CMIN_CORNER ?= ss_cold
CMIN_START ?= 4.7
CMIN_OUT ?= build/cmin

cmin: layout model
	$(SIGNOFF) sim $(SWEEPS) drive --out $(CMIN_OUT)/drive -j $(JOBS) || test $$? -eq 1
	$(SIGNOFF) sim $(SWEEPS) trip --at hys=0 --out $(CMIN_OUT)/room -j $(JOBS) || test $$? -eq 1
	$(SIGNOFF) sim $(SWEEPS) trip --corner $(CMIN_CORNER) --samples 0 --out $(CMIN_OUT)/release -j $(JOBS) || test $$? -eq 1
	$(MAKE) cmin_solve

# the fixed point alone, from the inputs of the last make cmin
CMIN_SETTINGS ?= 0,1,2,3

cmin_solve:
	$(PYTHON) -m arnbb.cmin --drive $(CMIN_OUT)/drive --room $(CMIN_OUT)/room --release $(CMIN_OUT)/release \
	  --corner $(CMIN_CORNER) --start $(CMIN_START) --settings $(CMIN_SETTINGS) --signoff $(SIGNOFF) --jobs $(JOBS) \
	  --out $(CMIN_OUT)/system

# short firings with mismatch at the stated minimum output capacitance of the default setting, outside CI
CMIN_DEFAULT ?= 8.4n

shortfiring: layout
	$(SIGNOFF) sim $(SWEEPS) system --corner ss_cold,ff_hot --samples 30 --at hys=1 --at cbuck=$(CMIN_DEFAULT) \
	  --at cmd_from=0.9 --at cmd_to=1.02,0.78 --at back=1 --at ripple=0 --out build/shortfiring -j $(JOBS) || test $$? -eq 1

# short firings at the largest setting and its minimum output capacitance, outside CI
CMIN_LARGEST ?= 10.1n

shortfiring3: layout
	$(SIGNOFF) sim $(CONFIG) system --corner tt,ss_cold,ff_hot --at hys=3 --at cbuck=$(CMIN_LARGEST) \
	  --at cmd_from=0.9 --at cmd_to=1.02,0.78 --at back=1 --at ripple=0 --out build/shortfiring3 -j $(JOBS)

# trip and delay benches at their ramp rate and at half of it, outside CI
RATE_CORNERS ?= tt

rates: layout model
	$(SIGNOFF) sim $(CONFIG) trip delay --corner $(RATE_CORNERS) --samples 0 --at hys=1 --at level=0.5,1.3 \
	  --at rate=2k,1k --out build/rates -j $(JOBS) || test $$? -eq 1

# mismatch rows of the drive and wake benches and the margin rows below the stated minimum, outside CI
MARGIN := sweeps/margin.toml

margin: layout model
	$(SIGNOFF) sim $(MARGIN) drive wake system --out build/margin -j $(JOBS) || test $$? -eq 1

# level shifter threshold and comparator delay with and without the drawn diffusion lengths, outside CI
LOD_RUNS ?= build/lod/runs

lod:
	$(PYTHON) -m arnbb.lod --copy build/lod/project --runs $(LOD_RUNS)

# buck bench with the ideal enhancer at both current extremes, at 4.7 nF and at the bench capacitor
STANDIN_RUNS := $(foreach capacitance,4.7 8.6,$(foreach current,9.0 11.4,build/standin/standin_$(capacitance)nf_$(current)ma.dat))

standin:
	mkdir -p build/standin
	cd build/standin && ngspice -b ../../benches/standin.sp > standin.log
	$(PYTHON) -m arnbb.steps $(STANDIN_RUNS)

# datasheet plots from the main job and from fresh runs under build/plots, and the picture of the drawn core
# signoff sim exits with 1 when a row misses its limit, as the delay rows do at small overdrive, so only
# its exit 2 stops a sweep. The plots then read only the values that signoff kept, and fail on a gap.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PLOT_CORNERS := tt ss_cold ff_hot

plots: main layout
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m arnbb.plots system doc/system_tt.png build/main/spec/system/tt/system.dat
	for corner in $(PLOT_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) delay --corner $$corner --samples 0 --at level=0.9 --at overdrive=0.02,0.035,0.05,0.075,0.1 \
	    --out build/plots/delay_$$corner -j $(JOBS) || test $$? -eq 1 || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) drive --corner $$corner --samples 0 --at vload=0.5,0.7,0.9,1.1,1.3 \
	    --out build/plots/drive_$$corner -j $(JOBS) || test $$? -eq 1 || exit 1; \
	done
	$(PYTHON) -m arnbb.plots delay doc/delay_overdrive.png $(foreach corner,$(PLOT_CORNERS),build/plots/delay_$(corner))
	$(PYTHON) -m arnbb.plots drive doc/source_current.png $(foreach corner,$(PLOT_CORNERS),build/plots/drive_$(corner))
	$(SIGNOFF) sim $(CONFIG) trip --corner tt --samples 30 --at level=0.5,1.3 --out build/plots/trip -j $(JOBS) || test $$? -eq 1
	$(PYTHON) -m arnbb.plots trip doc/trip_distribution.png build/plots/trip
	$(SIGNOFF) sim $(CONFIG) wake_plot --corner ss_cold --out build/plots/wake -j 1
	$(PYTHON) -m arnbb.plots wake doc/wakeup.png build/plots/wake/spec/wake_plot/ss_cold
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/plots/model -j 1 || test $$? -eq 1
	$(PYTHON) -m arnbb.plots envelope doc/envelope.png build/plots/model/spec/model/tt
	for cell in $(DRAWN); do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell --out build/extract/$$cell --to build/extracted || exit 1; \
	done
	$(KLAYOUT_PYTHON) arnbb/layout_picture.py doc/layout.png $(foreach cell,$(DRAWN),build/extracted/$(cell).gds)

clean:
	rm -rf build
