CONFIG := signoff/jarrah_quad.toml
CORNER ?= tt
GENERATED := jq_gm jq_quad jq_load jq_core jq_bias

.PHONY: all build sim interferer test check pending clean

all: build

# the generated cells are rebuilt from their script and must equal the committed ones
build:
	mkdir -p build/cells
	tclsh cells/make_cells.tcl build/cells
	for cell in $(GENERATED); do cmp build/cells/$$cell.spice cells/$$cell.spice || exit 1; done

sim:
	signoff sim $(CONFIG) conversion --corner $(CORNER)

# two -25 dBm interferers at the corner with the least switch current; no row uses it
interferer:
	signoff sim $(CONFIG) interferer --corner ss_cold

test:
	tclsh tests/all.tcl

check: build test
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
