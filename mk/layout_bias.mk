# the drawn bias

layout: build/layout/bias.gds

build/layout/bias.gds: tools/draw_bias.py circuits/bias.spice
	$(PYTHON_EXE) tools/draw_bias.py --gds $@

layout_png: doc/bias_layout.png

doc/bias_layout.png: build/layout/bias.gds
	$(PYTHON_EXE) tools/plot_bank.py --gds $< --png $@ --width 900
