# orgel-pore: build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/orgel_pore.toml

.PHONY: all benches tables test signoff channel bench offset-corners clean

all: rtl benches

include rtl/rtl.mk

# BENCH IMAGES
CHANNEL_VVP := build/benches/channel_cosim.vvp

benches: $(CHANNEL_VVP)

$(CHANNEL_VVP): $(RTL_SOURCES) benches/channel_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s channel_cosim -o $@ $(RTL_SOURCES) benches/channel_cosim.sv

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

clean:
	rm -rf build
