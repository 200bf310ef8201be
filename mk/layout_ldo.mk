# the drawn LDO and its decap

layout: build/layout/ldo_decap.gds

build/layout/ldo_decap.gds: tools/draw_decap.py circuits/ldo.spice
	$(PYTHON_EXE) tools/draw_decap.py --gds $@

layout: build/layout/ldo.gds

build/layout/ldo.gds build/layout/ldo_open.gds &: tools/draw_ldo.py circuits/ldo.spice build/layout/ldo_decap.gds
	$(PYTHON_EXE) tools/draw_ldo.py --gds build/layout/ldo.gds --open-gds build/layout/ldo_open.gds

# the LDO's picture in doc/, committed
.PHONY: ldo_png
ldo_png: build/layout/ldo.gds
	$(PYTHON_EXE) tools/plot_bank.py --gds $< --png doc/ldo_layout.png --width 900
