# orgel-pore: build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/orgel_pore.toml

.PHONY: all tables test signoff channel clean

all: rtl

include rtl/rtl.mk

# Sizing tables are committed; this regenerates them from the kit's models.
tables:
	$(PYTHON) sizing/tables.py

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

channel: rtl
	signoff sim $(CONFIG) channel --corner typical

clean:
	rm -rf build
