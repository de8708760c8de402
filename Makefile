CELL = gyrator_wk4n
LNA = lna_wlan24
LNA_OUT = build/wlan24
LNA_SPEC = specs/wlan24.spec
OUT = build/$(CELL)
SIZES = $(OUT)/sizes.tcl
SIZE = -topology wengkuo -L 4n -f 2.4G -Qmin 3
SWEEP = 300u 375u 450u 525u
CONFIG = signoff/$(CELL).toml
CROSSINGS = signoff/$(CELL)_crossings.toml
LUT = build/lut
LUT_CORNERS = mos_tt mos_ss mos_ff mos_fs mos_sf
LUT_HBT = hbt_typ hbt_bcs hbt_wcs
LUT_TEMPS = 27 -40 85

.PHONY: all lut bench-lut $(CELL) crossings wlan24 wlan24-views wlan24-bench wlan24-faults wlan24-headroom test

all: lut $(CELL) crossings wlan24
	signoff sim $(CONFIG) y11 --corner typ
	bin/solvind bench $(LNA_OUT) -corners typ

lut:
	bin/solvind lut build -corners "$(LUT_CORNERS)" -hbt "$(LUT_HBT)" -temps "$(LUT_TEMPS)" -out $(LUT)

# A benchmark, not a test: three corners of each kind at 27 C on every core, into a folder of its own.
bench-lut:
	rm -rf build/lut-bench
	bin/solvind lut build -corners "mos_tt mos_ss mos_ff" -hbt "hbt_typ hbt_bcs hbt_wcs" -temps 27 -out build/lut-bench

# The folder is emptied first, so that a failed step leaves no older view for signoff to judge.
# The sizer writes the sizes, netlist, schematic, bench and prediction report, and the layout follows its sizes.
$(CELL):
	rm -rf $(OUT)
	bin/solvind size gyrator $(SIZE) -out $(OUT) -sweep J1 "$(SWEEP)"
	bin/solvind layout $(SIZES) $(OUT)
	bin/solvind wells $(OUT)/$(CELL).wells $(SIZES) $(OUT)/$(CELL)_wells.spice

# The sizer empties its folder first. wlan24-views rebuilds the netlists from the sizes files alone, for a sizes file changed by hand or by a fault.
wlan24:
	rm -rf $(LNA_OUT)
	bin/solvind size lna -spec $(LNA_SPEC) -out $(LNA_OUT)

wlan24-views:
	bin/solvind views $(LNA_OUT)

# The datasheet's figures and plots at the three corners of the specification, with 40 mismatch samples at each.
wlan24-bench:
	bin/solvind bench $(LNA_OUT) -corners "typ slow fast" -mc 40

# rf_doubled and gm1_half on the schematic benches at the three corners, each in a copy of the project. It records which corners catch them and fails only when a run cannot be made.
wlan24-faults:
	tclsh studies/lna_faults.tcl

# The AI's saturation margins inside the sized LNA at the DR13 and DR24 cases. The suite needs build/wlan24, so it is not among tests/*.test.
wlan24-headroom:
	@tclsh tests/built/lna_headroom.test 2>&1 | tee build/lna_headroom.txt; \
	grep -Eq 'Failed[[:space:]]+0$$' build/lna_headroom.txt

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
	$(MAKE) --no-print-directory lut || status=1; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory $(CELL) || status=1; \
	$(MAKE) --no-print-directory crossings || status=1; \
	signoff run $(CONFIG) || status=1; \
	$(MAKE) --no-print-directory wlan24 || status=1; \
	$(MAKE) --no-print-directory wlan24-headroom || status=1; \
	signoff run signoff/$(LNA).toml || status=1; \
	$(MAKE) --no-print-directory wlan24-faults || status=1; \
	exit $$status
