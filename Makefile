# ----------------------------------------------------------------------------
# Makefile : sizing, simulation and sign-off of namur_lowpass
# ----------------------------------------------------------------------------
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/namur_lowpass.toml
CORNER  ?= tt
TEMP    ?=
BLOCKS  := gm_cell biquad follower bias_dc replica comparator comparator_margins
# the comparator bench prints no margins; comparator_margins does
MARGINS := $(filter-out comparator,$(BLOCKS))
BENCH   ?= whole frozen noise thd ac model startup sar_tb $(BLOCKS)
CROSSINGS := ss_hot ff_hot_low ff_cold ss_bcs ff_wcs ff_wcs_low
SHORTEST  := $(BLOCKS) startup bias_loop

AT := $(if $(TEMP),--at temp=$(TEMP),)

# The benches that signoff starts as python3 find the environment's first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv size sim cal test pytest signoff blocks crossings clean layout rules datasheet flow model records

# Python environment
# A system Python may refuse installs of its own (PEP 668), so the packages
# go into a virtual environment made here.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# sweeps, fits and the geometric program
size: venv
	$(PYTHON) sizing/size.py --build build/sizing

# one bench or all of them at one corner
sim: venv
	@for bench in $(BENCH); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) $(AT) || exit 1; \
	done

# calibration of the whole circuit at typical
cal: venv
	signoff sim $(CONFIG) whole --corner tt

# model bench at one corner: block parameters, model AC against transistor AC
model: venv
	signoff sim $(CONFIG) model --corner $(CORNER)

# long records from the model at the three corners, outside CI
# Each writes doc/records/model_NAME_CORNER.txt from its run's record.txt.
RECORDS := cutoff thd noise calibration

records: $(addprefix model-,$(RECORDS))

model-%: venv
	@mkdir -p doc/records
	@for corner in tt slow fast; do \
		signoff sim benches/records.toml model_$* --corner $$corner \
			--out build/records/$*-$$corner > build/records.$*-$$corner.log 2>&1 || \
			{ cat build/records.$*-$$corner.log; exit 1; }; \
		cp build/records/$*-$$corner/spec/model_$*/$$corner/record.txt \
			doc/records/model_$*_$$corner.txt; \
		echo "doc/records/model_$*_$$corner.txt"; \
	done

# block benches, whose margins no row judges, at the three corners
# They read operating points by device name, so they run on the schematics.
BLOCK_RUNS := $(foreach corner,tt slow fast,$(addsuffix -$(corner),$(addprefix block-,$(BLOCKS))))

blocks: venv
	@$(MAKE) --no-print-directory -j4 $(BLOCK_RUNS)
	@$(PYTHON) benches/block_table.py build/blocks $(MARGINS)

block-%:
	@signoff sim $(CONFIG) $(patsubst %-$(lastword $(subst -, ,$*)),%,$*) \
		--corner $(lastword $(subst -, ,$*)) --schematic --out build/blocks/$*

# shortest bench of each block and the whole circuit at the crossings
# Outside CI. Each corner writes build/crossings/CORNER.log; run with -j.
# The whole bench runs at each corner's own supply and temperature only,
# read from benches/crossings.toml; without --at it would also run the four
# fc_cal_range points.
crossing_at = $(shell python3 -c 'import tomllib; \
	corner = {c["name"]: c for c in tomllib.load(open("benches/crossings.toml", "rb"))["corner"]}["$(1)"]; \
	print("--at temp=%s --at vdd=%s" % (corner["temp"], corner["vdd"]))')

crossings: venv $(addprefix crossing-,$(CROSSINGS))

crossing-%:
	@test -n "$(call crossing_at,$*)" || { echo "$*: no such corner in benches/crossings.toml"; exit 1; }
	@mkdir -p build/crossings
	@rm -f build/crossings/$*.log
	@for bench in $(SHORTEST); do \
		signoff sim benches/crossings.toml $$bench --corner $* --schematic \
			--out build/crossings/$*-$$bench >> build/crossings/$*.log 2>&1 \
			|| echo "$$bench $*: FAILED" >> build/crossings/$*.log; \
	done
	@signoff sim benches/crossings.toml whole --corner $* $(call crossing_at,$*) \
		--out build/crossings/$*-whole >> build/crossings/$*.log 2>&1 \
		|| echo "whole $*: FAILED" >> build/crossings/$*.log
	@grep -h "^[a-z_]* $*:" build/crossings/$*.log

# calibration logic through the stock OpenROAD flow, in build/sar_flow
flow: venv
	$(PYTHON) flow/sar_flow.py

# drawn blocks and their pictures
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/biquad.py -rd out=build/gds/biquad.gds -rd png=doc/biquad_layout.png
	$(KLAYOUT) -r layout/replica.py -rd out=build/gds/replica.gds -rd png=doc/replica_layout.png
	$(KLAYOUT) -r layout/comparator.py -rd out=build/gds/comparator.gds -rd png=doc/comparator_layout.png

# datasheet curves from the whole, frozen and noise benches at the corners
# Outside CI. Each run writes build/datasheet/BENCH-CORNER.
DATASHEET_RUNS := $(foreach bench,whole frozen noise,$(addprefix datasheet-$(bench)-,tt slow fast))

datasheet: venv layout
	@$(MAKE) --no-print-directory -j3 $(DATASHEET_RUNS)
	$(PYTHON) doc/datasheet.py build/datasheet

datasheet-%:
	@mkdir -p build
	@signoff sim $(CONFIG) $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
		--out build/datasheet/$* > build/datasheet-$*.log 2>&1 \
		|| { echo "$*: FAILED, see build/datasheet-$*.log"; exit 1; }

# the project's own LU.b and wide-metal spacing check on the drawn blocks
rules: venv layout
	$(PYTHON) layout/rules.py build/gds/biquad.gds
	$(PYTHON) layout/rules.py build/gds/comparator.gds
	$(PYTHON) layout/rules.py build/gds/replica.gds

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	signoff run $(CONFIG)
	signoff run signoff/biquad.toml
	signoff run signoff/comparator.toml
	signoff run signoff/replica.toml

test: pytest rules signoff

clean:
	rm -rf build
