PYTHON ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIGNOFF ?= signoff

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export OMP_NUM_THREADS = 1

# every python3 that make starts, and every process those start, imports this checkout, never an
# installed copy of padweave from another clone
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

PACKAGES := numpy pytest scipy klayout

SCHEMATICS := unit_source unit_source_dummy unit_source_tile guard_ring_p guard_ring_n \
	msb_source binary_source8 binary_source4 binary_source2 switch_pair latch driver bias loads \
	decoder source_array switch_pair_16 switch_pair_1 well_separation latch_cell driver_16 driver_1 channel dac8
NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
BENCHES := bias_startup static mc psrr fft settle ripple
BENCH_DECKS := $(BENCHES:%=build/benches/%.spice)
STIMULI := static mc psrr fft settle ripple

.PHONY: substrate all packages layout netlist benches sizing channel-cell codemap test check characterise tile-mismatch results pictures clean

all: packages layout netlist benches

# the python packages that padweave and its tests import, installed only where one is missing
packages:
	@$(PYTHON) -c 'import numpy, pytest, scipy, klayout.db' 2>/dev/null || \
		$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action ignore $(PACKAGES)

# layouts
LAYOUTS := unit_source_tile guard_ring_p guard_ring_n bias source_array switch_pair_16 switch_pair_1 decoder well_separation \
	latch_cell driver_16 driver_1 channel
LAYOUT_SOURCES := $(wildcard padweave/*.py padweave/tech/*.py padweave/layout/*.py)

layout: $(LAYOUTS:%=build/gds/%.gds) $(LAYOUTS:%=build/mag/%.mag)

build/gds/%.gds build/mag/%.mag: $(LAYOUT_SOURCES)
	$(PYTHON) -m padweave.layout --out build $*

# the decoder row is placed and wired from the netlist of its schematic
build/gds/decoder.gds build/mag/decoder.mag build/gds/well_separation.gds build/mag/well_separation.mag: build/netlist/decoder.spice

# pictures of the larger cells, from their GDS
PICTURES := source_array decoder well_separation

pictures: $(PICTURES:%=build/pictures/%.png)

build/pictures/%.png: build/gds/%.gds padweave/layout/picture.py
	@mkdir -p build/pictures
	$(PYTHON) -m padweave.layout.picture $< $@

# netlists
netlist: $(NETLISTS)

# a netlist holds the subcircuits of its symbols, so every schematic is a prerequisite. One
# netlist serves simulation and LVS: top_is_subckt keeps the top cell a subcircuit, and without
# lvs_netlist the devices keep the source and drain areas and perimeters of the kit's symbols,
# which the kit's netgen set-up ignores
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch) Makefile
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@test -s $@ || { echo "xschem wrote no $@" >&2; exit 1; }

# testbenches: plain decks, netlisted from the xschem folder so that the cells' symbols are found,
# with the stimulus and analysis lines that they include
benches: $(BENCH_DECKS) $(STIMULI:%=build/stimulus/%.spice)

build/stimulus/%.spice: $(wildcard padweave/benches/*.py) padweave/segments.py
	$(PYTHON) -m padweave.benches $* --out $@

build/benches/%.spice: xschem/tb/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p build/benches $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(CURDIR)/build/benches -N $*.spice tb/$*.sch
	@test -s $@ || { echo "xschem wrote no $@" >&2; exit 1; }

# sizing
sizing: netlist
	$(PYTHON) -m padweave.sizing

# the channel figures of the extracted channel cell beside the schematic's
channel-cell: layout netlist
	$(SIGNOFF) extract signoff/dac8.toml channel
	$(PYTHON) -m padweave.sizing.cell build/extracted/channel.spice

# code mapping on the schematic
codemap: netlist
	$(PYTHON) -m padweave.codemap --corner tt
	$(PYTHON) -m padweave.codemap --corner ss
	$(PYTHON) -m padweave.codemap --corner ff

characterise:
	$(PYTHON) -m padweave.characterise --out tests/cases/pfet_mismatch.csv
	$(PYTHON) -m padweave.characterise --corner ss --out tests/cases/pfet_mismatch_ss.csv
	$(PYTHON) -m padweave.characterise --corner ff --out tests/cases/pfet_mismatch_ff.csv

tile-mismatch: all
	$(SIGNOFF) extract signoff/dac8.toml unit_source_tile
	$(PYTHON) -m padweave.tile_mismatch --netlist build/extracted/unit_source_tile.spice --out tests/cases/tile_mismatch.csv

results: characterise tile-mismatch

# tests and sign-off
# the substrate check: the rings of the source array, and both halves on every cell that holds
# both domains
substrate: layout
	$(PYTHON) -m padweave.substrate rings build/gds/source_array.gds
	$(PYTHON) -m padweave.substrate all build/gds/well_separation.gds --array-cell separation_tile
	$(PYTHON) -m padweave.substrate all build/gds/channel.gds --array-cell channel_switch_pair

test: all substrate
	$(PYTHON) -m pytest -q --durations=15

check: test
	@status=0; $(SIGNOFF) run signoff/dac8.toml || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
