# the drawn level-shifter row and pd shifter

layout: build/layout/level_shifter_row.gds build/layout/pd_shifter.gds

# The row's cells are placed under the bank's t and tb tracks, so it follows the bank.
build/layout/level_shifter_row.gds: tools/draw_shifters.py circuits/level_shifter_row.spice \
		circuits/level_shifter.spice build/layout/tiq_bank.gds
	$(PYTHON_EXE) tools/draw_shifters.py --row $@

build/layout/pd_shifter.gds: tools/draw_shifters.py circuits/pd_shifter.spice
	$(PYTHON_EXE) tools/draw_shifters.py --pd $@

# the pictures in doc/, committed; the row's shows its first two cells
layout_png: doc/level_shifter_row.png doc/pd_shifter.png

doc/level_shifter_row.png: build/layout/level_shifter_row.gds tools/plot_bank.py
	$(PYTHON_EXE) tools/plot_bank.py --gds $< --png $@ --width 1000 --window 25 -4 52 4

doc/pd_shifter.png: build/layout/pd_shifter.gds tools/plot_bank.py
	$(PYTHON_EXE) tools/plot_bank.py --gds $< --png $@ --width 600
