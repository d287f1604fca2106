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

.PHONY: size sim cal test pytest signoff blocks clean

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

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff blocks

clean:
	rm -rf build
