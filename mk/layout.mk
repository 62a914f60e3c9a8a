LAYOUT_MK := $(lastword $(MAKEFILE_LIST))

# DRAWN BLOCKS
LAYOUT_CELLS := bias_filter output_mirrors
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout check-layout layout-plots

layout: $(LAYOUT_GDS)

build/layout:
	mkdir -p $@

build/layout/%.gds: layout/%.py layout/pcells.py layout/primitives.py $(LAYOUT_MK) | build/layout
	$(PYTHON) layout/$*.py $@.tmp.gds
	mv $@.tmp.gds $@

# OWN RULE CHECKS
# LU.b and the wide-metal spacing rules of the Baylof specification, on every drawn block.
check-layout: $(LAYOUT_GDS)
	$(PYTHON) layout/rules.py $(LAYOUT_GDS)

# PLOTS FOR THE DOCUMENTS
layout-plots: $(LAYOUT_GDS)
	for cell in $(LAYOUT_CELLS); do $(PYTHON) layout/plot.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done
