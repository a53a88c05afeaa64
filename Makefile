PYTHON ?= python3
CONFIG := signoff/amavref.toml
CORNER ?= tt
SAMPLES ?= 0

.PHONY: setup build rtl layout pictures gmid test calibrate crossings bias-crossings flow sequencer-picture signoff datasheet clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: rtl layout build/sky130_fd_sc_hd_buffers.spice

rtl: build/amavref_seq

# kit standard cells that the chip testbench instantiates, copied out of the kit at build time
build/sky130_fd_sc_hd_buffers.spice: $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
	mkdir -p build
	awk '/^\.subckt sky130_fd_sc_hd__buf_1 /,/^\.ends/' $< > $@

build/amavref_seq: rtl/amavref_seq.sv rtl/amavref_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/amavref_seq_cosim.sv rtl/amavref_seq.sv

# LAYOUT
LAYOUT_UNITS := $(addprefix build/layout/units/amavref_unit_,resistors.gds mirror.gds pair.gds)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/amavref_core.gds build/layout/amavref_pair.gds

$(LAYOUT_UNITS) &: layout/units.tcl
	mkdir -p build/layout/units
	LAYOUT_UNITS=build/layout/units magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/units.tcl \
		< /dev/null > build/layout/units/magic.log 2>&1

build/layout/amavref_core.gds build/layout/amavref_pair.gds &: layout/amavref_layout.py $(LAYOUT_UNITS)
	$(PYTHON) layout/amavref_layout.py --units build/layout/units --out build/layout

# layout pictures in doc/, committed
pictures: layout
	klayout -zz -r layout/render.py -rd gds=build/layout/amavref_core.gds -rd png=doc/amavref_core.png
	klayout -zz -r layout/render.py -rd gds=build/layout/amavref_pair.gds -rd png=doc/amavref_pair.png

# the routed sequencer, after make flow
SEQUENCER_GDS := build/flow/results/sky130hd/amavref_seq/base/6_final.gds
sequencer-picture:
	@test -f $(SEQUENCER_GDS) || { echo "run make flow first" >&2; exit 1; }
	klayout -zz -r layout/render.py -rd gds=$(SEQUENCER_GDS) -rd png=doc/amavref_seq.png -rd width=600 -rd texts=false \
		-rd lyp=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp

# datasheet table and curves from the last sign-off run in build/signoff/amavref, committed
datasheet: setup layout
	@test -n "$(RUN_LABEL)" || { echo "make datasheet RUN_LABEL='which run this is'" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/amavref --out doc/plots
	$(PYTHON) scripts/datasheet_table.py --run build/signoff/amavref --layout build/layout --label "$(RUN_LABEL)"

gmid: setup
	$(PYTHON) scripts/gmid.py

test: setup build
	$(PYTHON) -m pytest -q tests

calibrate: setup build
	signoff sim $(CONFIG) calibrate --corner $(CORNER) --samples $(SAMPLES)

# each block's shortest bench at the crossings of the ranges, once and outside CI
crossings: setup build
	$(PYTHON) scripts/crossings.py

# the amplifier's bias start-up at every process, passive, supply and temperature crossing, once and
# outside CI; PULLUP_SCALE widens the start-up pull-up for its margin
PULLUP_SCALE ?= 1
bias-crossings: setup
	$(PYTHON) scripts/bias_crossings.py --pullup-scale $(PULLUP_SCALE)

# the sequencer through the stock OpenROAD flow, into build/flow
flow:
	flow/flow.sh build/flow

signoff: setup build
	signoff run $(CONFIG)

clean:
	rm -rf build
