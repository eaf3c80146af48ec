# Heiquad: tables, generated netlists, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= func
CORNER ?= tt

.PHONY: all setup response tables layout model logic rules check test signoff sim plots crossings crossings_cal cal_dies records clean

all: tables layout build/cmloop/heiquad_cmbreak.spice model logic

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

build/logic/sg13g2_lgcp_1.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	mkdir -p build/logic
	awk '/^`timescale/ {scale = $$0; next} \
	     /^module sg13g2_lgcp_1 / {keep = 1; print scale; print "`celldefine"} \
	     keep {print} \
	     /^endmodule/ {if (keep) print "`endcelldefine"; keep = 0}' $< > $@
	grep -q "^module sg13g2_lgcp_1 " $@

# Icarus 12 compiles the clock gate too, but its latch then never passes the clock.
build/logic/hq_cal_cosim.vvp: rtl/hq_cal.sv benches/hq_cal_cosim.sv build/logic/sg13g2_lgcp_1.v
	iverilog -V 2>&1 | head -1 | grep -Eq "version (1[3-9]|[2-9][0-9])" || \
	    { echo "Icarus Verilog 13 or later must come first on PATH"; exit 1; }
	iverilog -g2012 -o $@ benches/hq_cal_cosim.sv rtl/hq_cal.sv build/logic/sg13g2_lgcp_1.v \
	    $(STDCELL)/verilog/sg13g2_udp.v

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
	$(PYTHON) tools/records.py maps sweeps noise

clean:
	rm -rf build
