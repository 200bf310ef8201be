# datasheet plots and specification table, drawn from a signoff run

DATASHEET_RUN ?= build/signoff/clotiq
DATASHEET_RUN_NAME ?= the signoff run in $(DATASHEET_RUN)

.PHONY: datasheet_plots datasheet_table

datasheet_plots:
	$(PYTHON) tools/plot_datasheet.py $(DATASHEET_RUN) doc

datasheet_table:
	$(PYTHON) tools/datasheet_table.py $(DATASHEET_RUN) doc/datasheet_table.md --run "$(DATASHEET_RUN_NAME)"
