CONFIG := signoff/jarrah_quad.toml
CORE_CONFIG := signoff/jq_core.toml
MACRO_CONFIG := signoff/jarrah_quad_macro.toml
CORNER ?= tt
GENERATED := jq_gm jq_quad jq_load jq_core jq_bias
DRAWN := jq_core jq_lo_input jq_lo_driver jq_ifbuf jq_bias
BLOCK_CONFIGS := $(DRAWN:%=signoff/%.toml)
SIGNOFF_CONFIGS := $(BLOCK_CONFIGS) $(MACRO_CONFIG) $(CONFIG)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CORNERS := tt ss_cold ss_hot ff_hot
comma := ,
space := $(subst ,, )
TWOTONE_RUNS := $(addprefix twotone-,$(CORNERS))
CROSSING_CONFIG := crossings/jarrah_quad.toml
CROSSING_CORNERS := ss_hot_high ff_hot_low_vdd ff_cold_high ss_cold_low
CROSSING_BENCHES := conversion startup limiter_loop sleep wakeup
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(corner)/$(bench)))

.PHONY: all build model layout $(DRAWN:%=layout-%) layout-jarrah_quad extract picture sim interferer twotone $(TWOTONE_RUNS) crossings crossing-linearity characteristics plots test check pending clean FORCE

all: build layout

# the generated cells are rebuilt from their script and must equal the committed ones
build:
	mkdir -p build/cells
	tclsh cells/make_cells.tcl build/cells
	for cell in $(GENERATED); do cmp build/cells/$$cell.spice cells/$$cell.spice || exit 1; done

model:
	mkdir -p build/model
	openvaf model/jq_mixer.va -o build/model/jq_mixer.osdi

layout: $(DRAWN:%=layout-%) layout-jarrah_quad build/lvs/jarrah_quad.spice

# magic exits 0 even when the script stops, so the gds is removed first and must be there after
$(DRAWN:%=layout-%) layout-jarrah_quad: layout-%:
	mkdir -p build/layout
	rm -f build/layout/$*.gds
	$(MAGIC) layout/$*.tcl > build/layout/$*.log 2>&1
	test -s build/layout/$*.gds || { tail -20 build/layout/$*.log; exit 1; }

# the top level for LVS, without the wire capacitance that its layout holds
build/lvs/jarrah_quad.spice: cells/jarrah_quad.spice
	mkdir -p $(@D)
	{ echo "* written by make from cells/jarrah_quad.spice without its wire capacitance, for LVS"; grep -v '^cw_' $<; } > $@

# capacitance-only extractions of every drawn cell, read by
# tests/core_symmetry.test and tests/top_wiring.test
extract: layout
	rm -f build/extracted/*.spice
	signoff extract $(CORE_CONFIG) jq_core
	for cell in $(filter-out jq_core,$(DRAWN)); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract $(MACRO_CONFIG) jarrah_quad

picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/jq_core.gds doc/jq_core_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/jarrah_quad.gds doc/jarrah_quad_layout.png

sim: layout
	signoff sim $(CONFIG) conversion --corner $(CORNER)

# two -25 dBm interferers at the corner with the least switch current; no row uses it.
# it probes the transconductor's unit devices, which only the schematic names
interferer:
	signoff sim $(CONFIG) interferer --corner ss_cold --schematic

# two -25 dBm tones 1 MHz apart at every corner, on the extracted core; no row uses it.
# each corner has its own folder, because signoff sim empties its folder first
twotone: $(TWOTONE_RUNS)

$(TWOTONE_RUNS): twotone-%: layout
	signoff sim $(CONFIG) twotone --corner $* --out build/signoff/twotone-$*

# each block's shortest bench at the crossings of the specification's ranges,
# outside the sign-off run; use make -j2 at most. Every run goes on past a
# missed row, and the summary fails afterwards on a failed run or on a missed
# row that is not a stretch row. The rows that the specification bounds at tt
# alone are judged at every crossing too.
crossings: $(CROSSING_RUNS:%=build/crossings/%.log)
	@status=0; \
	for run in $(CROSSING_RUNS); do \
		sed -n "s|^row |$$run |p" build/crossings/$$run.log; \
		table=build/crossings/$$run/spec/table.md; \
		if ! grep -q '^signoff sim exit 0$$' build/crossings/$$run.log || [ ! -f $$table ]; then \
			echo "$$run failed, see build/crossings/$$run.log"; status=1; \
		elif tail -n +3 $$table | grep -v '| met on ' | grep -qv '(stretch) |$$'; then \
			status=1; \
		fi; \
	done; \
	exit $$status

# the model against the transistors' two-tone run at the crossings, which
# played no part in choosing the model's fit span; no summary judges them
CROSSING_LINEARITY := $(foreach corner,$(CROSSING_CORNERS),$(corner)/twotone $(corner)/linearity)

crossing-linearity: $(CROSSING_LINEARITY:%=build/crossings/%.log)
	@for run in $(CROSSING_LINEARITY); do \
		grep -h "^$$(basename $$run) " build/crossings/$$run.log || echo "$$run failed, see build/crossings/$$run.log"; \
	done

# the log sits beside the run folder, because --out empties the folder first
build/crossings/%.log: FORCE model layout
	mkdir -p $(@D)
	signoff sim $(CROSSING_CONFIG) $(*F) --corner $(*D) -j 1 --out build/crossings/$* > $@ 2>&1; echo "signoff sim exit $$?" >> $@

# the characteristics of the datasheet on the drawn macro, extracted flat,
# at the four corners, outside CI, with the lo started on an enabled macro
CHARACTERISTICS := compression lo_drive feedthrough supply_ripple lo_start

characteristics: layout
	signoff sim $(MACRO_CONFIG) $(CHARACTERISTICS) --corner $(subst $(space),$(comma),$(CORNERS)) --out build/characteristics

# datasheet plots, outside CI. Each run has its own folder, named bench-corner,
# because signoff sim empties its folder first
PLOT_RUNS := linearity_records-tt noise-ss_hot wakeup-tt

plots: model layout $(PLOT_RUNS:%=build/plots/%)
	@command -v gnuplot >/dev/null || { \
		sudo=$$(test "$$(id -u)" -eq 0 || echo sudo); \
		$$sudo apt-get install -y gnuplot-nox || { $$sudo apt-get update && $$sudo apt-get install -y gnuplot-nox; }; \
	}
	@test -d build/characteristics/spec/compression || { echo "make characteristics first"; exit 1; }
	tclsh doc/plots.tcl build/plots doc build/characteristics

build/plots/%: FORCE model layout
	signoff sim $(CONFIG) $(firstword $(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --out $@

FORCE:

test: extract
	tclsh tests/all.tcl

# every sign-off run, each to its verdict, then a failure if any failed
check: build model layout test
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
