MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON = $(PYTHON_EXE)
CELLS = ring_ptap ring_nwell mirror_n mirror_p pair_n pair_p res_array path_pos path_neg rm
LOGIC_CELLS = logic_inv logic_nand2 logic_nor2 logic_dffr
BLOCKS = return_mirror bias comparator gate_switch ota mode_logic
PRIMITIVES = $(wildcard primitives/*.tcl)
GDS = $(CELLS:%=build/gds/%.gds) $(LOGIC_CELLS:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)

.PHONY: layout netlist floorplan rtl-test liberty check signoff crosscheck test clean

# LAYOUT
layout: $(GDS)

build/gds/%.gds: cells/%.tcl $(PRIMITIVES)
	@mkdir -p build/logs
	LIMPA_CELL=$< $(MAGIC) primitives/build_cell.tcl </dev/null >build/logs/$*.magic.log 2>&1 \
		|| { tail -n 20 build/logs/$*.magic.log; exit 1; }
	@test -s $@

# A block is assembled from primitive instances by blocks/NAME/layout.tcl, with any
# helpers of its own beside it.
.SECONDEXPANSION:
build/gds/%.gds: blocks/%/layout.tcl $$(wildcard blocks/$$*/*.tcl) blocks/lib.tcl $(PRIMITIVES)
	@mkdir -p build/logs
	LIMPA_CELL=$< $(MAGIC) primitives/build_cell.tcl </dev/null >build/logs/$*.magic.log 2>&1 \
		|| { tail -n 20 build/logs/$*.magic.log; exit 1; }
	@test -s $@

# The mode logic is placed and routed from the synthesised netlist, which Yosys
# writes again as BLIF for the Tcl reader.
build/synth/mode_logic.blif: build/synth/mode_logic.json
	TMPDIR=/tmp yosys -q -p 'read_json $<; write_blif $@'

build/gds/mode_logic.gds: blocks/mode_logic/place_route.tcl build/synth/mode_logic.blif blocks/lib.tcl $(PRIMITIVES)
	@mkdir -p build/logs
	LIMPA_CELL=$< LIMPA_NETLIST=build/synth/mode_logic.blif $(MAGIC) primitives/build_cell.tcl </dev/null \
		>build/logs/mode_logic.magic.log 2>&1 || { tail -n 20 build/logs/mode_logic.magic.log; exit 1; }
	@grep '^mode_logic:' build/logs/mode_logic.magic.log
	@test -s $@

# The core floorplan from the drawn boxes, with estimates for blocks not drawn yet.
# doc/floorplan.png is the committed copy.
floorplan: layout
	@mkdir -p build/floorplan
	$(PYTHON) blocks/potentiostat/floorplan.py blocks/potentiostat/floorplan.toml --search 5 \
		--picture build/floorplan/floorplan.png

# NETLISTS
# The instance schematics are SPICE files under cells/, read as they are. The mode
# logic is synthesised onto the logic cells with the typical Liberty, and its
# transistor netlist is typed out from Yosys's. The logic bench reads the
# testbench's inputs and the RTL's outputs from build/logic.
SYNTH_LIB = lib/limpa_logic__tt.lib
LOGIC_SCHEMATICS = $(LOGIC_CELLS:%=cells/%.spice)

netlist: build/spice/mode_logic.spice build/logic/stimulus.inc

build/synth/mode_logic.json: rtl/mode_logic.v synth/mode_logic.tcl $(SYNTH_LIB)
	@mkdir -p build/synth build/logs
	TMPDIR=/tmp LIMPA_LIB=$(SYNTH_LIB) LIMPA_OUT=$@ yosys -q -l build/logs/synth.log -c synth/mode_logic.tcl

build/spice/mode_logic.spice: build/synth/mode_logic.json synth/write_spice.py $(LOGIC_SCHEMATICS)
	$(PYTHON) synth/write_spice.py $< $@ $(LOGIC_SCHEMATICS)

build/logic/vectors.txt: rtl/mode_logic.v tests/mode_logic_tb.v
	@mkdir -p build/logic
	iverilog -g2005 -o build/logic/mode_logic_tb.vvp rtl/mode_logic.v tests/mode_logic_tb.v
	vvp -n build/logic/mode_logic_tb.vvp +vectors=$@.part >build/logic/mode_logic_tb.log
	mv $@.part $@

build/logic/stimulus.inc: build/logic/vectors.txt benches/logic_stimulus.py
	$(PYTHON) benches/logic_stimulus.py $< $@

# The stand-alone RTL tests, on the RTL and on the synthesised gates.
rtl-test: build/synth/mode_logic.json
	@mkdir -p build/logic
	iverilog -g2005 -o build/logic/rtl_test.vvp rtl/mode_logic.v tests/mode_logic_tb.v
	vvp -n build/logic/rtl_test.vvp | tee build/logic/rtl_test.log
	grep -q '^mode_logic tests: PASS' build/logic/rtl_test.log
	TMPDIR=/tmp yosys -q -p 'read_json build/synth/mode_logic.json; write_verilog -noattr build/logic/mode_logic_gates.v'
	iverilog -g2005 -gspecify -o build/logic/gate_test.vvp $(LOGIC_CELLS:%=cells/%.v) build/logic/mode_logic_gates.v tests/mode_logic_tb.v
	vvp -n build/logic/gate_test.vvp | tee build/logic/gate_test.log
	grep -q '^mode_logic tests: PASS' build/logic/gate_test.log

# LIBERTY
# Characterised by hand after a layout change, and committed.
liberty:
	$(PYTHON) lib/characterise.py

# OWN CHECKS
check: layout rtl-test floorplan
	LIMPA_CELL=tests/primitives_test.tcl $(MAGIC) primitives/build_cell.tcl </dev/null
	LIMPA_CELL=tests/logic_test.tcl $(MAGIC) primitives/build_cell.tcl </dev/null
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	$(PYTHON) checks/ring_check.py $(GDS)
	$(PYTHON) checks/ring_strap.py --max 20 build/gds/ring_ptap.gds build/gds/ring_nwell.gds

# SIGN-OFF
CROSSCHECK = $(PYTHON) checks/copy_crosscheck.py --report build/signoff/potentiostat/report.json

signoff: layout netlist
	signoff run signoff/primitives.toml
	signoff run signoff/logic_cells.toml
	signoff run signoff/potentiostat.toml
	$(CROSSCHECK)

# The copy cross-check reads the report of the last potentiostat run.
crosscheck:
	$(CROSSCHECK)

test: check signoff

clean:
	rm -rf build
