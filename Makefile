CELL = gyrator_wk4n
OUT = build/$(CELL)
SIZES = cells/$(CELL).sizes.tcl
CONFIG = signoff/$(CELL).toml

.PHONY: all $(CELL) crossings test

all: $(CELL) crossings
	signoff sim $(CONFIG) y11 --corner typ

# The folder is emptied first, so that a failed step leaves no older view for signoff to judge.
$(CELL):
	rm -rf $(OUT)
	bin/solvind netlist $(SIZES) $(OUT)/$(CELL).spice
	bin/solvind layout $(SIZES) $(OUT)

crossings:
	rm -rf build/crossings
	bin/solvind crossings $(OUT)/$(CELL).spice build/crossings

# Every part runs even when one before it fails, and the target fails if any did.
test:
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory $(CELL) || status=1; \
	$(MAKE) --no-print-directory crossings || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status
