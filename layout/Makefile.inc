# ----------------------------------------------------------------------------
# Makefile.inc
# Layout of read_core and its picture
# ----------------------------------------------------------------------------

LAYOUT_DIR  := build/layout
PYTHON_EXE  ?= python3
KLAYOUT     ?= klayout

.PHONY: layout layout-png
layout: $(LAYOUT_DIR)/read_core.gds

$(LAYOUT_DIR)/read_core.gds: layout/read_core.py
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON_EXE) layout/read_core.py $@

layout-png: doc/read_core_layout.png

doc/read_core_layout.png: $(LAYOUT_DIR)/read_core.gds layout/picture.py
	$(KLAYOUT) -zz -rd gds=$< -rd png=$@ -r layout/picture.py
