# orgel-pore: build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/orgel_pore.toml

.PHONY: all benches layout extracted layout-png tables test signoff channel bench offset-corners crossings op-points \
  model-temperature comparator-stops plots clean

all: rtl benches layout extracted

include rtl/rtl.mk

# BENCH IMAGES
CHANNEL_VVP := build/benches/channel_cosim.vvp

# The channel's post step replays the controller's ports on this netlist of the kit's cells for its power share.
# The cells' simulation models come from the same Liberty, because Icarus refuses the kit's Verilog specify paths.
PDK_ROOT ?= /opt/pdk
CONTROLLER_CELLS := build/benches/orgel_ctrl_cells.v
CELL_MODELS := build/benches/sg13g2_cells_typ.v
TYPICAL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

benches: $(CHANNEL_VVP) $(CONTROLLER_CELLS) $(CELL_MODELS)

$(CHANNEL_VVP): $(RTL_SOURCES) benches/channel_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s channel_cosim -o $@ $(RTL_SOURCES) benches/channel_cosim.sv

$(CONTROLLER_CELLS): rtl/orgel_ctrl.sv
	mkdir -p $(@D)
	yosys -q -l $(@:.v=.log) -p "read_slang --top orgel_ctrl rtl/orgel_ctrl.sv; synth -flatten -top orgel_ctrl; \
	  dfflibmap -liberty $(TYPICAL_LIBERTY); abc -liberty $(TYPICAL_LIBERTY); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; stat -liberty $(TYPICAL_LIBERTY); \
	  write_verilog -noattr $@"

$(CELL_MODELS): $(TYPICAL_LIBERTY)
	mkdir -p $(@D)
	yosys -q -p "read_liberty -ignore_miss_func $(TYPICAL_LIBERTY); write_verilog -noattr $@"

# DRAWN TIA CORE
# The kit's PCells need KLayout's Python ($$PYTHON_EXE); the drawn GDS must pass the project's own rule check.
TIA_GDS := build/gds/tia_core.gds

TIA_MERGED := build/extracted/tia_core.merged.spice

layout: $(TIA_GDS)

extracted: $(TIA_MERGED)

# the layout script and its check import gdstk
REQUIREMENTS := build/requirements.stamp

$(REQUIREMENTS): requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

$(TIA_GDS): layout/tia_core.py layout/rule_check.py analog/tia_core.spice $(REQUIREMENTS)
	$(PYTHON) layout/tia_core.py $@
	$(PYTHON) layout/rule_check.py $@ || { rm -f $@; exit 1; }

# The channel's rows simulate Magic's extraction with each transistor's parallel fingers as one instance (m);
# signoff extracts, and matches the merged netlist against the schematic again when it signs off.
$(TIA_MERGED): $(TIA_GDS) layout/merge_fingers.py signoff/tia_core.toml
	signoff extract signoff/tia_core.toml tia_core
	$(PYTHON) layout/merge_fingers.py build/extracted/tia_core.spice $@

layout-png: $(TIA_GDS)
	$(PYTHON) layout/tia_core.py --png $(TIA_GDS) doc/tia_core_layout.png

# Sizing tables are committed; this regenerates them from the kit's models.
tables:
	$(PYTHON) sizing/tables.py

test: all
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

channel: all
	signoff sim $(CONFIG) channel --corner typical

# One bench at one corner while designing: make bench NAME=tia_loop CORNER=slow
bench: all
	signoff sim $(CONFIG) $(NAME) --corner $(or $(CORNER),typical)

# Offset samples at the slow and fast corners, outside CI; results are kept in doc/frontend_notes.rst
offset-corners: all
	signoff sim $(CONFIG) tia_offset --corner slow,fast -j 3 --out build/signoff/tia_offset_corners

# Crossings of the specification's ranges, outside CI; results are kept in doc/crossings.rst
crossings: all
	signoff run benches/crossings.toml -j 2

# Operating point of every tia_core device at the three corners, outside CI; kept in doc/frontend_notes.rst
op-points: all
	signoff sim $(CONFIG) tia_op --corner typical,slow,fast --schematic -j 2 --out build/signoff/tia_op

# The model calibrated at each corner's temperature and read 25 K and 50 K away, outside CI; results are kept
# in doc/model_notes.rst
model-temperature: all
	signoff sim $(CONFIG) model_temperature --corner typical,slow,fast --out build/signoff/model_temperature

# Comparator decisions that stop the transient, 16 mismatch seeds of 500 decisions at typical and slow, with equal
# and swept inputs, outside CI (about 100 CPU-minutes); results are kept in doc/design_notes.rst
comparator-stops: all
	for corner in typical slow; do for input in equal sweep; do \
	  $(PYTHON) benches/comparator_stops.py --corner $$corner --input $$input --jobs $(or $(JOBS),4) || exit 1; done; done

# Datasheet plots from a sign-off output folder; each rerun deck runs single-threaded, a few CPU-minutes in all
SIGNOFF_OUT ?= build/signoff/orgel_pore/spec

plots:
	$(PYTHON) doc/plots.py $(SIGNOFF_OUT) $(PLOT_ARGS)

clean:
	rm -rf build
