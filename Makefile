# ---------------------------------------------------------------------------
# Makefile    builds, tests and signs off becktile's sar_core
# ---------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
MAGIC   = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TILER   = $(wildcard tcl/becktile/*.tcl)
LEAVES  = $(wildcard cells/*.mag)

.PHONY: all netlist layout check-layout test signoff pending sizing switch-study acquisition-study \
	bitload-study mc carry fft energy clean

all: netlist layout

# ---------------------------------------------------------------- netlist ---

netlist: netlist/cdac.spice netlist/bp_row.spice

netlist/cdac.spice: netlist/cdac_netlist.tcl design/weights.tcl cells/cap_unit.spice $(TILER)
	tclsh netlist/cdac_netlist.tcl

netlist/bp_row.spice: netlist/bp_row_netlist.tcl design/weights.tcl
	tclsh netlist/bp_row_netlist.tcl

# ----------------------------------------------------------------- layout ---

layout: build/mag/cdac.mag build/mag/comparator.mag build/mag/bp_row.mag build/gds/top_reset.gds \
		build/mag/sar_core.mag

build/mag/cdac.mag build/gds/cdac.gds: layout/cdac.tcl design/weights.tcl $(TILER) $(LEAVES)
	$(MAGIC) layout/cdac.tcl </dev/null

build/mag/comparator.mag build/gds/comparator.gds: layout/comparator.tcl design/params.tcl $(TILER) $(LEAVES)
	$(MAGIC) layout/comparator.tcl </dev/null

build/mag/bp_row.mag build/gds/bp_row.gds: layout/bp_row.tcl design/weights.tcl $(TILER) $(LEAVES)
	$(MAGIC) layout/bp_row.tcl </dev/null

build/gds/top_reset.gds: layout/top_reset.tcl cells/top_reset.mag
	$(MAGIC) layout/top_reset.tcl </dev/null

build/mag/sar_core.mag build/gds/sar_core.gds: layout/sar_core.tcl design/weights.tcl $(TILER) $(LEAVES) \
		build/mag/cdac.mag build/mag/comparator.mag build/mag/bp_row.mag
	$(MAGIC) layout/sar_core.tcl </dev/null

# ----------------------------------------------------------- layout check ---

build/extracted/comparator.spice: build/mag/comparator.mag
	signoff extract signoff/sar_core.toml comparator --out build/extract

build/extracted/sar_core.spice: build/mag/sar_core.mag
	signoff extract signoff/sar_core.toml sar_core --out build/extract

# labels of the 16 bottom-plate nets in sar_core's top cell
BITS = $(shell echo 'source design/weights.tcl; puts [join [lmap n [dict keys $$weights] {string cat bot_ $$n}] ,]' | tclsh)

check-layout: build/gds/comparator.gds build/gds/cdac.gds build/gds/bp_row.gds build/gds/top_reset.gds \
		build/gds/sar_core.gds build/extracted/comparator.spice build/extracted/sar_core.spice
	$(PYTHON) checks/coupling.py build/extracted/comparator.spice
	$(PYTHON) checks/coupling.py build/extracted/sar_core.spice --prefix xcomparator_ \
		--ports inp=vcm,inn=top,clk=clk
	$(PYTHON_EXE) checks/guard_ring.py build/gds/comparator.gds comparator
	$(PYTHON_EXE) checks/guard_ring.py build/gds/bp_row.gds bp_row
	$(PYTHON_EXE) checks/guard_ring.py build/gds/top_reset.gds top_reset
	$(PYTHON_EXE) checks/guard_ring.py build/gds/sar_core.gds sar_core
	$(PYTHON_EXE) checks/shield.py build/gds/cdac.gds cdac
	$(PYTHON_EXE) checks/shield.py build/gds/sar_core.gds sar_core --exit cdac_exit \
		--exit sar_core_land --array cdac --bits $(BITS)

# ------------------------------------------------------------------- test ---

# the core's layout tests read the extracted core
test: all build/extracted/sar_core.spice
	tclsh tests/tcl/all.tcl
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory check-layout
	$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

signoff: all
	signoff run signoff/sar_core.toml

sizing:
	$(PYTHON) sizing/unit_cap.py --write
	$(PYTHON) sizing/comparator.py --write

switch-study:
	$(PYTHON) doc/switch_study/study.py

acquisition-study: netlist
	$(PYTHON) doc/core_study/acquisition.py

build/extracted/cdac.spice: build/mag/cdac.mag
	signoff extract signoff/sar_core.toml cdac --out build/extract

bitload-study: build/extracted/cdac.spice build/extracted/sar_core.spice
	$(PYTHON) doc/core_study/bitload.py

# 500-sample Monte Carlo of linearity and offset, outside CI
MC_SAMPLES = 500
mc: all
	signoff sim signoff/sar_core.toml linearity comparator --samples $(MC_SAMPLES) --out build/mc
	$(PYTHON) doc/core_study/mc.py build/mc/spec \
		"signoff sim of linearity and comparator, $(MC_SAMPLES) samples, tree $$(git describe --always --dirty)" \
		> doc/core_study/mc.md

# conversions about the carries into codes 64, 128 and 192 with the
# small-signal weights beside the read, outside CI
carry: all
	signoff sim signoff/sar_core.toml carry --at carry=64,128,192 --at cross_check=1 --out build/carry
	$(PYTHON) doc/core_study/carry_table.py build/carry/spec \
		"signoff sim of carry at carry=64,128,192 and cross_check=1, tree $$(git describe --always --dirty)" \
		> doc/core_study/carry.md

# 64-point coherent FFT at transistor level at every corner, outside CI,
# with the behavioural short form beside it
fft: all
	signoff sim signoff/outside_ci.toml fft --out build/fft
	signoff sim signoff/sar_core.toml fft_model --out build/fft_model
	$(PYTHON) doc/core_study/fft_table.py build/fft/spec build/fft_model/spec \
		"signoff sim of fft (outside_ci.toml) and fft_model, tree $$(git describe --always --dirty)" \
		> doc/core_study/fft.md
	$(PYTHON) doc/core_study/plots.py fft build/fft/spec/fft/tt_1v80_27c \
		"signoff sim of fft, tree $$(git describe --always --dirty)" doc/core_study/fft_spectrum.png

# the whole cycle's energy at 16 codes in both modes at every corner
ENERGY_CODES = 16
energy: all
	signoff sim signoff/sar_core.toml energy --at energy_codes=$(ENERGY_CODES) --out build/energy
	$(PYTHON) doc/core_study/energy_table.py build/energy/spec \
		"signoff sim of energy at energy_codes=$(ENERGY_CODES), tree $$(git describe --always --dirty)" \
		> doc/core_study/energy.md
	$(PYTHON) doc/core_study/plots.py energy build/energy/spec/energy/tt_1v80_27c_energy_codes_$(ENERGY_CODES).0 \
		"signoff sim of energy at energy_codes=$(ENERGY_CODES), tree $$(git describe --always --dirty)" \
		doc/core_study/energy_per_code.png

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
