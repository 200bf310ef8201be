# clotiq build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 3

RECORDS := mk/records.toml
CORNERS := tt ss_cold ff_hot sf_hot fs_cold

.PHONY: all build layout layout_png test pytest implants signoff ramp sim dropout sigma bank_dc ldo_step bank_sine sine_slow sine_frequencies rail_ripple ldo_load transfer_24 clean

all: build

# CI writes the comparator netlists afresh under build/, and signoff holds
# them equal to the committed ones; make -f mk/netlists.mk netlists renews those.
NETLIST_DIR := build/netlists

include mk/rtl.mk
include mk/netlists.mk
include mk/crossings.mk
include mk/datasheet.mk
include mk/layout_bias.mk
include mk/layout_shifters.mk
include mk/layout_ldo.mk

build: rtl netlists layout

# the drawn bank
LAYOUT_DIR := build/layout
PYTHON_EXE ?= python3

layout: $(LAYOUT_DIR)/tiq_bank.gds

$(LAYOUT_DIR)/tiq_bank.gds: tools/draw_bank.py tools/gen_comparators.py circuits/tiq_bank.spice \
		circuits/tiq_gain.spice $(wildcard circuits/tiq_comp_*.spice)
	$(PYTHON_EXE) tools/draw_bank.py --gds $@

# the picture in doc/, committed
layout_png: $(LAYOUT_DIR)/tiq_bank.gds
	$(PYTHON_EXE) tools/plot_bank.py --gds $< --png doc/tiq_bank.png

# the converter's main job: a full-scale ramp at typical
ramp: build
	$(SIGNOFF) sim signoff/clotiq.toml ramp --corner $(CORNER)

# one bench at one corner, e.g. make sim BENCH=transfer CORNER=ss_cold
sim: build
	$(SIGNOFF) sim signoff/clotiq.toml $(BENCH) --corner $(CORNER)

# recorded runs outside CI
dropout: build
	for corner in $(CORNERS); do $(SIGNOFF) sim $(RECORDS) dropout --corner $$corner || exit 1; done

sigma: build
	$(SIGNOFF) sim $(RECORDS) sigma --corner $(CORNER) --samples 100

bank_dc: build
	for corner in $(CORNERS); do $(SIGNOFF) sim $(RECORDS) bank_dc --corner $$corner || exit 1; done
	$(SIGNOFF) sim $(RECORDS) bank_dc --corner tt --at temp=0,27,85

# the mismatch draw behind the linearity rows, at the two corners where it is tightest
transfer_24: build
	$(SIGNOFF) sim signoff/clotiq.toml transfer --corner ss_cold,ff_hot --samples 24 --seed 7 -j $(JOBS) --out build/sim/transfer_24

ldo_step: build
	$(SIGNOFF) sim $(RECORDS) ldo_step --corner ss_cold

bank_sine: build
	$(SIGNOFF) sim $(RECORDS) bank_sine --corner $(CORNER)

# the sine bench at 5/256 of fs, where the rail moves most
sine_slow: build
	$(SIGNOFF) sim signoff/clotiq.toml sine --corner $(CORNER) --at cycles=5

# the transistor sine at tt at about 5, 50 and 99 MHz, each in its own folder
SINE_CYCLES := 5 51 101

# Every frequency runs even after a missed row, and the target fails at the end.
sine_frequencies: build
	status=0; for cycles in $(SINE_CYCLES); do \
		$(SIGNOFF) sim signoff/clotiq.toml sine --corner tt --at cycles=$$cycles \
			--out build/sim/sine_frequencies/cycles$$cycles || status=1; \
	done; exit $$status

rail_ripple: build
	for corner in $(CORNERS); do $(SIGNOFF) sim $(RECORDS) rail_ripple --corner $$corner || exit 1; done

# the regulator with the bank idle and with 1.5 mA more, at every corner
ldo_load: build
	for corner in $(CORNERS); do $(SIGNOFF) sim $(RECORDS) ldo_load --corner $$corner || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

test: build pytest implants signoff

# implant enclosure of every drawn block's diffusion and taps (psd.5a/5b and
# nsd.5a/5b), which signoff's DRC does not report (analog core layout note)
DRAWN_GDS := $(addprefix $(LAYOUT_DIR)/,bias.gds tiq_bank.gds level_shifter_row.gds pd_shifter.gds \
	ldo_decap.gds ldo.gds ldo_open.gds)

implants: layout
	$(PYTHON_EXE) tools/check_implants.py $(DRAWN_GDS)

# signoff 1.6c stops clotiq's spec check at the locked sndr row
# (clotiq:spec:run in signoff/pending); tools/unjudged_rows.py stands in
# for the rows after it, reading signoff's own table of that run.
signoff: build
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	$(PYTHON) tools/unjudged_rows.py build/signoff/clotiq signoff/clotiq.toml signoff/pending

clean:
	rm -rf build
