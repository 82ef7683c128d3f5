XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := stack mirror sncd comparator gate
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/leiharvestgate.toml

.PHONY: all deps netlists layout plots test cycle signoff results datasheet crossings clean

all: netlists layout

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder and, with parallel runs, an undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# Magic writes the generated device cells beside the GDS, so it runs in its own folder
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := stack mirror sncd comparator

layout: $(DRAWN:%=build/layout/%.gds)

$(DRAWN:%=build/layout/%.gds) &: layout/draw.tcl build/xschem/comparator.spice
	@mkdir -p build/layout
	cd build/layout && rm -f *.mag *.gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/draw.tcl > draw.log 2>&1
	@grep '^drawn\|^netlist\|^array' build/layout/draw.log
	@for cell in $(DRAWN); do test -s build/layout/$$cell.gds || { echo "layout: no $$cell.gds, see build/layout/draw.log"; exit 1; }; done

# Plan views of the drawn blocks, doc/layout_CELL.png
plots: deps layout
	python3 tools/layout_png.py $(DRAWN)

deps:
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

test: deps
	python3 -m pytest -q tests

# The typical cycle alone, without the mismatch samples
cycle: deps netlists
	signoff sim $(CONFIG) cycle --corner tt --samples 0 | tee build/cycle_tt.log
	python3 measure/plot_cycle.py build/signoff/leiharvestgate.sim.cycle/spec/cycle/tt doc/cycle_tt.png \
	  "typical cycle, tt 27 C, stack, mirror and sncd extracted: signoff sim cycle --corner tt"

results:
	python3 tools/results_table.py build/signoff/leiharvestgate

# doc/datasheet.md and its plots from the last sign-off and the drawn blocks' LVS runs; simulates nothing.
# MODEL=folder takes the model figures from a signoff sim run of the model bench instead.
RUN := build/signoff/leiharvestgate
datasheet: deps
	python3 tools/datasheet.py $(RUN) $(if $(MODEL),--model $(MODEL))
	python3 tools/datasheet_plots.py $(RUN) $(if $(MODEL),--model $(MODEL))

signoff: netlists layout
	signoff run $(CONFIG)

clean:
	rm -rf build

# Crossing corners outside CI; writes doc/crossings.md
crossings: netlists layout
	python3 tools/crossings.py
