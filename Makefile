# Quadrature clock IP

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists symbols dev rtl logic bringup test model-params lock settle-both loop-full quadrature-full quadrature-samples buffer crossings pump-samples plots layout layout-plot extracted clean

all: netlists dev rtl layout extracted

netlists: $(CELL_NETLISTS)

build/xschem/%.spice: cells/%.sch | build/xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

build/xschem:
	mkdir -p $@ $(HOME)/.xschem

# Regenerate the committed symbols from the schematics' pins
symbols: | build/xschem
	for cell in $(CELLS); do \
	  xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    --command 'xschem make_symbol; xschem exit closewindow' cells/$$cell.sch || exit 1; \
	done

# Header and netlist of the typical corner for runs outside signoff
dev: netlists extracted
	$(PYTHON) benches/spice.py dev-header typ

# Lint the controller
rtl:
	verilator --lint-only -Wall --top-module quadclock_ctrl rtl/*.sv

# Controller testbench around the model and the reset test
logic: rtl
	$(PYTHON) benches/logic.py

# C bring-up code against the controller and the model in Verilator
bringup:
	$(PYTHON) benches/logic.py bringup

test: netlists
	$(PYTHON) -m pytest -q tests

# The model's committed typical parameter file, which the logic bench reads, from a fresh fit
model-params: dev
	$(PYTHON) benches/model.py typical

# The settling run at typical alone, the short form of the loop bench
lock: dev
	$(PYTHON) benches/characterise.py settle

# The 500 ps step as a lag and as a lead at one corner, each run until settled
SETTLE_CORNER ?= typ
settle-both: netlists extracted
	$(PYTHON) benches/spice.py dev-header $(SETTLE_CORNER)
	SIGNOFF_CORNER=$(SETTLE_CORNER) $(PYTHON) benches/characterise.py settle-both

loop-full: dev
	$(PYTHON) benches/characterise.py loop-full

# The quadrature starts and the supply start at the other ends of band and vtune, each run to 100 ns
quadrature-full: dev
	QUADRATURE_FULL=1 $(PYTHON) benches/quadrature.py

# The quadrature starts that CI leaves out, on 16 mismatch samples at typ, slow and fast, two samples
# at a time, into build/quadrature_samples/
QUADRATURE_SAMPLES_JOBS ?= 2
quadrature-samples: netlists extracted
	$(PYTHON) benches/quadrature_samples.py run --jobs $(QUADRATURE_SAMPLES_JOBS)

# The output buffer alone at typ, slow, fast and ss at 1.14 V and -40 C, one run at a time
buffer: netlists
	$(PYTHON) benches/misc.py buffer

# Each block's shortest bench at the crossing corners, two runs at a time, into build/crossings/
CROSSINGS_JOBS ?= 2
crossings: netlists extracted
	$(PYTHON) benches/crossings.py run --jobs $(CROSSINGS_JOBS)

# The pump bench on mismatch samples 1 to 30 at typical and slow, two runs at a time, into build/pump_samples/
PUMP_SAMPLES_JOBS ?= 2
pump-samples: netlists extracted
	$(PYTHON) benches/pump_samples.py --jobs $(PUMP_SAMPLES_JOBS)

# Plots from the typical corner's blocks and loop runs of 'signoff sim'
SIM := build/signoff/quadclock.sim
plots:
	$(PYTHON) benches/plots.py $(SIM).blocks/spec/blocks/typ/command.log \
	  $(SIM).loop/spec/loop/typ/typ/settle/settle.txt

clean:
	rm -rf build

# bank_ring drawn in Magic, with EXTBlock added to the rppd bodies afterwards
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout: build/gds/bank_ring.gds

build/gds/bank_ring.gds: layout/bank_ring.tcl layout/extblock.py
	mkdir -p build/gds build/layout
	cd build/layout && BANK_RING_GDS=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/bank_ring.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	$(PYTHON) layout/extblock.py $@

# Magic's extraction of the drawn block, its fingers merged into multi-finger devices
extracted: build/extracted/bank_ring_merged.spice

build/extracted/bank_ring_merged.spice: build/gds/bank_ring.gds build/xschem/bank_ring.spice layout/merge_fingers.py
	signoff extract signoff/bank_ring.toml bank_ring
	$(PYTHON) layout/merge_fingers.py build/extracted/bank_ring.spice $@

# Picture of the drawn block for the documents
layout-plot: build/gds/bank_ring.gds
	$(PYTHON) layout/plot.py $< doc/bank_ring_layout.png
