# the drawn LDO and its decap

layout: build/layout/ldo_decap.gds

build/layout/ldo_decap.gds: tools/draw_decap.py circuits/ldo.spice
	$(PYTHON_EXE) tools/draw_decap.py --gds $@
