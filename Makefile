# Heiquad: tables, generated netlists, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= func
CORNER ?= tt

.PHONY: all setup response tables layout model logic synth gates rules check test signoff sim plots crossings crossings_cal cal_dies records clean

all: tables layout build/cmloop/heiquad_cmbreak.spice model logic synth gates

# the Python packages that the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest gdstk

# the filter's response at tt with the typical codes, extracted core: figures and build/response_tt.png
response: setup
	$(MAKE) all
	signoff sim signoff/heiquad.toml response --corner tt
	$(PYTHON) tools/plot_response.py build/signoff/heiquad.sim.response/spec/response/tt/response.txt \
	    --out build/response_tt.png --title "tt, typical codes:"

# the transconductor's Verilog-A model, loaded by the model benches through [spice] osdi
model: build/va/hq_gm.osdi

build/va/hq_gm.osdi: model/hq_gm.va
	mkdir -p build/va
	openvaf $< -o $@

# hq_cal compiled for Icarus, as d_cosim runs it in the closed-loop decks. The kit's clock-gating
# cell is taken out of its Verilog library, whose other cells Icarus cannot parse (ifnone paths).
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

logic: build/logic/hq_cal_cosim.vvp

# the two kit cells that hq_cal instantiates, the clock's stop and its gate, out of the kit's Verilog,
# which Icarus cannot read whole
KIT_CELLS := sg13g2_and2_1 sg13g2_lgcp_1

build/logic/kit_cells.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	mkdir -p build/logic
	awk -v cells="$(KIT_CELLS)" 'BEGIN {split(cells, list, " "); for (i in list) wanted[list[i]] = 1} \
	     /^`timescale/ {scale = $$0; next} \
	     /^module / && ($$2 in wanted) {keep = 1; print scale; print "`celldefine"} \
	     keep {print} \
	     /^endmodule/ {if (keep) print "`endcelldefine"; keep = 0}' $< > $@.tmp
	for cell in $(KIT_CELLS); do grep -q "^module $$cell " $@.tmp || { echo "$$cell is not in the kit's Verilog"; exit 1; }; done
	mv $@.tmp $@

# Icarus 12 compiles the clock gate too, but its latch then never passes the clock.
build/logic/hq_cal_cosim.vvp: rtl/hq_cal.sv benches/hq_cal_cosim.sv build/logic/kit_cells.v
	iverilog -V 2>&1 | head -1 | grep -Eq "version (1[3-9]|[2-9][0-9])" || \
	    { echo "Icarus Verilog 13 or later must come first on PATH"; exit 1; }
	iverilog -g2012 -o $@ benches/hq_cal_cosim.sv rtl/hq_cal.sv build/logic/kit_cells.v \
	    $(STDCELL)/verilog/sg13g2_udp.v

# hq_cal mapped on the kit's typical library in two parts: the search, on its own supply, and the
# always-on top, which holds it as a black box. The kit cells instantiated in the RTL (the clock's
# stop and gate, the isolation) are kept, since the Liberty is read with -lib, and make fails when
# one is missing. The black box carries the search's default parameters, with which its own netlist
# is made, so they are dropped from the instance, and an override in the RTL fails make.
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
MAP := dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; check -assert

SEARCH_SCRIPT := read_liberty -lib $(LIBERTY); read_slang rtl/hq_cal.sv --top hq_cal_search; \
    synth -top hq_cal_search; $(MAP); \
    tee -q -o build/logic/hq_cal_search_stat.txt stat -liberty $(LIBERTY); \
    write_verilog -noattr build/logic/hq_cal_search_gates.v.tmp

TOP_SCRIPT := read_liberty -lib $(LIBERTY); \
    read_slang rtl/hq_cal.sv --top hq_cal --blackboxed-module hq_cal_search; \
    synth -top hq_cal; $(MAP); setparam -unset DECISIONS -unset ROUNDS -unset WAKE_CLOCKS t:hq_cal_search; \
    tee -q -o build/logic/hq_cal_stat.txt stat -liberty $(LIBERTY); \
    write_verilog -noattr build/logic/hq_cal_gates.v.tmp

# cells, flip-flops and the named kit cells of a part, from its stat
COUNT = awk -v part=$(1) -v kept="$(2)" \
    'BEGIN {split(kept, list, " "); for (i in list) {split(list[i], pair, ":"); want[pair[1]] = pair[2]}} \
     $$NF == "cells" {cells = $$1} \
     $$NF ~ /^sg13g2_s?df/ {flops += $$1} \
     ($$NF in want) {found[$$NF] = $$1} \
     END {printf "%s: %d cells, %d flip-flops\n", part, cells, flops; status = cells == 0; \
          for (cell in want) if (found[cell] < want[cell]) {printf "%s: %d of %s, expected %d\n", part, found[cell], cell, want[cell]; status = 1} \
          exit status}'

synth: build/logic/hq_cal_gates.v build/logic/hq_cal_search_gates.v

build/logic/hq_cal_search_gates.v: rtl/hq_cal.sv Makefile
	mkdir -p build/logic
	yosys -q -l build/logic/hq_cal_search_synth.log -p '$(SEARCH_SCRIPT)'
	@$(call COUNT,hq_cal_search,) build/logic/hq_cal_search_stat.txt
	mv $@.tmp $@

# the clock's stop, two clock gates and 16 isolation ANDs
build/logic/hq_cal_gates.v: rtl/hq_cal.sv Makefile
	mkdir -p build/logic
	grep -q "^    hq_cal_search search ($$" rtl/hq_cal.sv || \
	    { echo "hq_cal: the search is instantiated with parameters, or not at all"; exit 1; }
	yosys -q -l build/logic/hq_cal_synth.log -p '$(TOP_SCRIPT)'
	@$(call COUNT,hq_cal,sg13g2_lgcp_1:2 sg13g2_and2_1:17 hq_cal_search:1) build/logic/hq_cal_stat.txt
	grep -q "^  sg13g2_lgcp_1 clock_gate (" $@.tmp
	grep -q "^  sg13g2_lgcp_1 code_gate (" $@.tmp
	grep -q "^  sg13g2_and2_1 clock_stop (" $@.tmp
	for line in $$(seq 0 15); do grep -q "^  sg13g2_and2_1 \\\\isolation\[$$line\]\.gate  (" $@.tmp || \
	    { echo "hq_cal: isolation gate $$line is missing"; exit 1; }; done
	grep -q "^  hq_cal_search search (" $@.tmp
	mv $@.tmp $@

# the gates as SPICE subcircuits on the kit's standard cells, for the transistor-level benches: the
# search as its own subcircuit, supplied through the top's vdd_search port
gates: build/logic/hq_cal_gates.spice

build/logic/hq_cal_gates.spice: tools/gates_spice.py build/logic/hq_cal_gates.v build/logic/hq_cal_search_gates.v
	$(PYTHON) tools/gates_spice.py build/logic/hq_cal_gates.v --block build/logic/hq_cal_search_gates.v \
	    --supply search=vdd_search \
	    --cells $(STDCELL)/spice/sg13g2_stdcell.spice --subckt hq_cal_gates --out $@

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

# pytest runs beside the sign-off runs, into its own log, which is printed after them
check: setup
	$(MAKE) all rules
	@mkdir -p build/logs; \
	$(PYTHON) -m pytest -q > build/logs/pytest.log 2>&1 & pid=$$!; \
	$(MAKE) signoff; status=$$?; \
	wait $$pid || status=1; \
	echo "$(PYTHON) -m pytest -q"; \
	cat build/logs/pytest.log; \
	exit $$status

test:
	$(PYTHON) -m pytest -q

# heiquad's run prints as it goes; the drawn cells' runs go alongside it, each into its own log,
# which is printed after heiquad's. Any run that fails fails the target.
CELL_CONFIGS := $(filter-out signoff/heiquad.toml,$(CONFIGS))

signoff:
	@mkdir -p build/logs; pids=""; \
	for config in $(CELL_CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "signoff run signoff/heiquad.toml"; \
	signoff run signoff/heiquad.toml; status=$$?; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CELL_CONFIGS); do \
	    echo "signoff run $$config"; \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

sim: all
	signoff sim signoff/heiquad.toml $(BENCH) --corner $(CORNER)

# the datasheet's curves, from the last signoff run of heiquad and the long records
plots:
	$(PYTHON) tools/plot_datasheet.py --run build/signoff/heiquad --records doc/records --out doc

# the crossings of the specified ranges, outside CI (tune and cmloop, results recorded)
crossings: all
	$(PYTHON) tools/crossings.py

# the closed-loop calibration at the same crossings, outside CI (results recorded)
crossings_cal: all
	$(PYTHON) tools/crossings.py --calibration --out build/crossings_cal

# the closed-loop calibration on 20 mismatch dies at ss_cold, outside CI (doc/records)
cal_dies: all
	$(PYTHON) tools/cal_dies.py

# long records from the model, outside CI: tuning maps, distortion sweeps, noise shares (doc/records)
records: all
	$(PYTHON) tools/records.py maps sweeps noise cal

clean:
	rm -rf build
