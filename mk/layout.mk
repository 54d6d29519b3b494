MAGIC ?= magic
# plot.py needs the klayout module
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_DIR := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture

# COLUMN LAYOUT
layout: $(LAYOUT_DIR)/column.gds

# Magic exits 0 after a Tcl error in batch mode, so the GDS files are removed first and
# checked afterwards.
$(LAYOUT_DIR)/column.gds $(LAYOUT_DIR)/column_abutted.gds &: layout/column.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/column.gds $(LAYOUT_DIR)/column_abutted.gds
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/column.tcl \
		> column.log 2>&1 < /dev/null
	@for gds in $(LAYOUT_DIR)/column.gds $(LAYOUT_DIR)/column_abutted.gds; do \
		test -s $$gds || { tail -20 $(LAYOUT_DIR)/column.log; echo "magic wrote no $$gds"; exit 1; }; \
	done

# PICTURE
layout-picture: $(LAYOUT_DIR)/column.gds $(LAYOUT_DIR)/column_abutted.gds
	$(LAYOUT_PYTHON) layout/plot.py $(LAYOUT_DIR)/column.gds $(LAYOUT_DIR)/column_abutted.gds doc/column_layout.png
