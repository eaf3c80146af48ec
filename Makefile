# Heiquad: tables, generated netlists, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= func
CORNER ?= tt

.PHONY: all tables layout rules check test signoff sim response crossings clean

all: tables layout build/cmloop/heiquad_cmbreak.spice

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the corners that size the cells
tables: build/gmid/tt.csv

build/gmid/tt.csv: tools/gmid.py heiquad/sim.py
	$(PYTHON) tools/gmid.py --out build/gmid

# the top with both CM amplifiers' outputs split, for the cmloop bench
build/cmloop/heiquad_cmbreak.spice: tools/cmloop_top.py spice/heiquad.spice spice/hq_cmfb_bp.spice spice/hq_cmfb_lp.spice
	$(PYTHON) tools/cmloop_top.py --out $@

# the drawn core, one GDS a cell in build/gds
layout:
	$(PYTHON) layout/core.py --out build/gds

# our own measurement of LU.b and the wide-metal spacing on every drawn cell
rules: layout
	$(PYTHON) tools/rules.py build/gds/*.gds

check: all test rules signoff

test:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit $$?; \
	done

sim: all
	signoff sim signoff/heiquad.toml $(BENCH) --corner $(CORNER)

# the typical-corner response as a small PNG (doc/response_tt.png)
response: all
	signoff sim signoff/heiquad.toml response --corner tt
	$(PYTHON) tools/plot_response.py build/signoff/heiquad.sim.response/spec/response/tt/response.txt doc/response_tt.png

# the crossings of the specified ranges, outside CI (tune and cmloop, results recorded)
crossings: all
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
