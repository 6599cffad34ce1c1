# xo16m build

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PRIMS := $(wildcard prims/*.tcl) cells/load_array.tcl
LAYOUTS := guard_ring_test mirror_test resistor_test pair_test mim_array_test gm_core c_xi c_xo
EMITTED := guard_ring_test mirror_test resistor_test pair_test mim_array_test c_xi c_xo

GDS := $(LAYOUTS:%=build/gds/%.gds)
SPICE := $(EMITTED:%=build/spice/%.spice)

# Layouts with no MOS device, which the guard-ring check refuses
NO_MOS := resistor_test
GUARDED := $(filter-out $(NO_MOS),$(LAYOUTS))
PYTHON_EXE ?= python3

.PHONY: all test clean guard-rings characterise
all: $(GDS) $(SPICE) reports/sizing.md

build/gds/%.gds: cells/%.tcl $(PRIMS) scripts/build_cell.tcl
	@mkdir -p build/gds build/magic
	@rm -f $@
	cd build/magic && CELL=$* SCRIPT=../../$< OUT=../gds/$*.gds $(MAGIC) ../../scripts/build_cell.tcl > $*.log 2>&1 || { cat $*.log; exit 1; }
	@! grep -q -E '^Error' build/magic/$*.log || { cat build/magic/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; cat build/magic/$*.log; exit 1; }

build/spice/%.spice: cells/%.tcl $(PRIMS)
	@mkdir -p build/spice
	tclsh $< > $@.tmp && mv $@.tmp $@

# Sizing report and loop model from the schematics and the solver, with the
# steady bench's kick at tt for the comparison
reports/sizing.md reports/loop_model.txt &: sizing/run.tcl sizing/sizing.tcl sizing/admittance.sp sizing/arrays.sp \
		sizing/transfer.sp sizing/gain.sp sizing/steering.sp sizing/regulator.sp \
		$(wildcard tcl/*.tcl) cells/gm_core.spice cells/xo16m.spice benches/steady.tcl benches/steady.sp \
		build/spice/c_xi.spice build/spice/c_xo.spice signoff/xo16m.limits.toml
	tclsh sizing/run.tcl

test: all
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory guard-rings
	signoff run signoff/xo16m.toml
	@echo "Open items (signoff/pending):"
	@grep -v -E '^\s*(#|$$)' signoff/pending || true

guard-rings: $(GUARDED:%=build/gds/%.gds)
	@status=0; for gds in $^; do $(PYTHON_EXE) checks/guard_ring.py $$gds || status=1; done; exit $$status

# Start-up over mismatch at ss_cold and ff_hot, and with the no_boost fault
characterise: build/spice/c_xi.spice build/spice/c_xo.spice reports/sizing.md
	tclsh scripts/characterise.tcl

clean:
	rm -rf build
