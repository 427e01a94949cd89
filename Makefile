# ---------------------------------------------------------------------------
# Makefile    builds, tests and signs off becktile's sar_core
# ---------------------------------------------------------------------------

PYTHON ?= python3
MAGIC   = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TILER   = $(wildcard tcl/becktile/*.tcl)
LEAVES  = $(wildcard cells/*.mag)

.PHONY: all netlist layout test signoff pending clean

all: netlist layout

# ---------------------------------------------------------------- netlist ---

netlist: netlist/cdac.spice

netlist/cdac.spice: netlist/cdac_netlist.tcl design/weights.tcl cells/cap_unit.spice $(TILER)
	tclsh netlist/cdac_netlist.tcl

# ----------------------------------------------------------------- layout ---

layout: build/mag/cdac.mag

build/mag/cdac.mag: layout/cdac.tcl design/weights.tcl $(TILER) $(LEAVES)
	$(MAGIC) layout/cdac.tcl </dev/null

# ------------------------------------------------------------------- test ---

test: all
	tclsh tests/tcl/all.tcl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/sar_core.toml
	@$(MAKE) --no-print-directory pending

signoff: all
	signoff run signoff/sar_core.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
