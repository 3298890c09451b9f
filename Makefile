# LUSIR build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SIGNOFF_CONFIGS := signoff/lusir.toml $(filter-out signoff/lusir.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))

# xschem can exit 1 with no netlist when several start at once or when HOME
# has no .xschem folder, so cells are netlisted one at a time with undo kept
# in memory. Without -r xschem closes stderr when it is not on a terminal,
# and its errors are lost.
XSCHEM := xschem -r -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist layout core-netlist layout-png core-metal test signoff crossings rs-sweep datasheet-runs plots clean
.NOTPARALLEL: all netlist
.DELETE_ON_ERROR:

all: netlist layout core-netlist signoff

# Netlists
netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	$(XSCHEM) -o $(@D) -N $(@F) $< </dev/null
	@test -s $@ || { echo "$@: xschem wrote no netlist" >&2; exit 1; }
	@grep -Eq '^\.subckt $*( |$$)' $@ || { echo "$@: no .subckt $*" >&2; exit 1; }
	@if grep 'IS MISSING' $@ >&2; then echo "$@: symbol not found" >&2; exit 1; fi
	@if grep -v '^\*' $@ | grep -Ew 'net[0-9]+' >&2; then echo "$@: a device pin has no label on its end point" >&2; exit 1; fi

# Layout
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/lusir_core.gds

build/layout/lusir_core.gds: layout/lusir_core.tcl
	@mkdir -p $(@D)
	$(MAGIC) layout/lusir_core.tcl </dev/null >build/layout/lusir_core.log 2>&1 || { tail build/layout/lusir_core.log >&2; exit 1; }
	@test -s $@ || { echo "$@: magic wrote no GDS" >&2; exit 1; }

# The kit's res_generic_po has no head term, Magic extracts only w and l
# and extraction gives no metal resistance, so the sign-off simulates Magic's
# extraction with r added to every unit: its heads, and on R_F and R_B a
# share of the string's metal. The schematic carries the same r, and both
# are checked against the drawing first. Under a layout fault that breaks
# LVS this netlist cannot be built, which is why the fault builds only the
# GDS.
core-netlist: build/layout/lusir_core_heads.spice

build/layout/lusir_core_heads.spice: build/layout/lusir_core.gds build/xschem/lusir_core.spice layout/heads.py \
  layout/core_metal.py layout/m1_metal.py layout/string_metal.py
	$(PYTHON_EXE) layout/string_metal.py --gds build/layout/lusir_core.gds
	python3 layout/string_metal.py --schematic build/xschem/lusir_core.spice
	signoff extract -D heads= signoff/lusir_core.toml lusir_core
	$(PYTHON_EXE) layout/heads.py build/layout/lusir_core.gds --schematic build/xschem/lusir_core.spice \
	  --annotate build/extracted/lusir_core.spice $@

layout-png: build/layout/lusir_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/lusir_core_layout.png

core-metal:
	{ echo "* Metal of the drawn core, written by layout/core_metal.py --param and layout/m1_metal.py --param"; \
	  python3 layout/core_metal.py --param && python3 layout/m1_metal.py --param; } >benches/core_metal.spice.new
	mv benches/core_metal.spice.new benches/core_metal.spice

# Tests
test:
	python3 -m pytest -q
	$(MAKE) signoff

# Signoff
signoff: netlist layout core-netlist
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit; \
	done
	@echo "signoff/pending:"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "  (no row)"; fi

# Crossings of the specification's ranges, outside CI
crossings: netlist layout core-netlist
	python3 benches/crossings.py

# Noise against source resistance and the input noise spectrum at tt, outside CI
rs-sweep: netlist layout core-netlist
	python3 benches/rs_sweep.py

# Datasheet figures that no row holds, outside CI
datasheet-runs: netlist layout core-netlist
	python3 benches/datasheet_runs.py

# Datasheet curves from the last sign-off run's folders and the recorded sweeps
plots: layout
	python3 benches/plots.py

clean:
	rm -rf build
