CELL = gyrator_wk4n
OUT = build/$(CELL)
SIZES = cells/$(CELL).sizes.tcl
CONFIG = signoff/$(CELL).toml
CROSSINGS = signoff/$(CELL)_crossings.toml

.PHONY: all $(CELL) crossings test

all: $(CELL) crossings
	signoff sim $(CONFIG) y11 --corner typ

# The folder is emptied first, so that a failed step leaves no older view for signoff to judge.
$(CELL):
	rm -rf $(OUT)
	bin/solvind netlist $(SIZES) $(OUT)/$(CELL).spice
	bin/solvind layout $(SIZES) $(OUT)
	bin/solvind wells $(OUT)/$(CELL).wells $(SIZES) $(OUT)/$(CELL)_wells.spice

# The schematic half, then the extracted half. Both run even when the first fails, and the target fails if either did.
crossings:
	@status=0; \
	rm -rf build/crossings; \
	bin/solvind crossings $(CROSSINGS) build/crossings || status=1; \
	signoff sim $(CROSSINGS) y11 || status=1; \
	exit $$status

# Every part runs even when one before it fails, and the target fails if any did.
test:
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory $(CELL) || status=1; \
	$(MAKE) --no-print-directory crossings || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status
