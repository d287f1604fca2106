# ----------------------------------------------------------------------------
# Makefile : sizing, simulation and sign-off of namur_lowpass
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/namur_lowpass.toml
CORNER  ?= tt
TEMP    ?=
BLOCKS  := gm_cell biquad follower bias_dc replica comparator
BENCH   ?= whole frozen noise thd ac startup sar_tb $(BLOCKS)

AT := $(if $(TEMP),--at temp=$(TEMP),)

.PHONY: size sim cal test pytest signoff blocks clean layout rules

# sweeps, fits and the geometric program
size:
	$(PYTHON) sizing/size.py --build build/sizing

# one bench or all of them at one corner
sim:
	@for bench in $(BENCH); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) $(AT) || exit 1; \
	done

# calibration of the whole circuit at typical
cal:
	signoff sim $(CONFIG) whole --corner tt

# block benches, whose margins no row judges, at the three corners
blocks:
	@for corner in tt slow fast; do \
		for bench in $(BLOCKS); do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done

# drawn core, its picture, and gm_cell without estimated wire loads for LVS
layout:
	mkdir -p build/gds build/lvs
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/biquad.py \
		-rd out=build/gds/biquad.gds -rd png=doc/biquad_layout.png
	sed '/cparasitic/d' cells/gm_cell.spice > build/lvs/gm_cell.spice

# the project's own LU.b and wide-metal spacing check on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/gds/biquad.gds

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff blocks

clean:
	rm -rf build
