MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON = $(PYTHON_EXE)
CELLS = ring_ptap ring_nwell mirror_n mirror_p pair_n pair_p res_array
PRIMITIVES = $(wildcard primitives/*.tcl)
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: layout netlist check signoff test clean

# LAYOUT
layout: $(GDS)

build/gds/%.gds: cells/%.tcl $(PRIMITIVES)
	@mkdir -p build/logs
	LIMPA_CELL=$< $(MAGIC) primitives/build_cell.tcl </dev/null >build/logs/$*.magic.log 2>&1 \
		|| { tail -n 20 build/logs/$*.magic.log; exit 1; }
	@test -s $@

# NETLISTS
# The instance schematics are SPICE files under cells/, read as they are. The xschem
# schematics and the synthesised mode logic come with the potentiostat.
netlist:
	@mkdir -p build/spice

# OWN CHECKS
check: layout
	LIMPA_CELL=tests/primitives_test.tcl $(MAGIC) primitives/build_cell.tcl </dev/null
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	$(PYTHON) checks/ring_check.py $(GDS)
	$(PYTHON) checks/ring_strap.py --max 20 build/gds/ring_ptap.gds build/gds/ring_nwell.gds

# SIGN-OFF
signoff: layout netlist
	signoff run signoff/primitives.toml
	signoff run signoff/potentiostat.toml

test: check signoff

clean:
	rm -rf build
