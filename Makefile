# ==============================================================================
# Makefile  Build, test and sign-off targets of gopiq
# ==============================================================================
PYTHON   ?= python3
IVERILOG ?= iverilog
CONFIG   ?= signoff/gopiq.toml
CORNER   ?= tt_27C_1v80

COSIM_SOURCES = rtl/gopiq_cal.sv benches/gopiq_cal_cosim.sv

.PHONY: all deps cosim logic-check logic test function layout flow signoff clean

all: cosim

# Python packages of the measurement code
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Logic for d_cosim
cosim: build/cosim/gopiq_cal.vvp

build/cosim/gopiq_cal.vvp: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(COSIM_SOURCES)

# Detection and accumulator check of the logic in Icarus
logic-check:
	mkdir -p build/logic
	$(IVERILOG) -g2012 -o build/logic/count.vvp rtl/gopiq_cal.sv tests/logic/gopiq_cal_count_tb.sv
	vvp -N build/logic/count.vvp

# Logic bench and reset test in Icarus
logic:
	$(PYTHON) -m gopiq.logic

# Drawn blocks, one Magic script each
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/gopiq_*.tcl))

# The OTA's netlist with its fingers merged, which its own configuration
# simulates
MERGED = $(patsubst layout/%.tcl,build/pex/%.spice,$(wildcard layout/gopiq_ota.tcl))

# Schematics of the drawn leaves with their estimated wire loads, which the
# whole-circuit configuration simulates (design notes, section 9.6)
ESTIMATED = $(patsubst spice/estimated/%.loads,build/estimated/%.spice,$(wildcard spice/estimated/*.loads))

layout: $(LAYOUTS) $(MERGED) $(ESTIMATED)

build/estimated/%.spice: spice/%.spice spice/estimated/%.loads
	mkdir -p build/estimated
	awk 'FNR == NR { if ($$0 !~ /^\*/) loads = loads $$0 "\n"; next } /^\.ends/ { printf "%s", loads } { print }' \
	    spice/estimated/$*.loads spice/$*.spice > $@

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null

build/pex/%.spice: build/layout/%.gds spice/%.spice layout/extract.py
	$(PYTHON) layout/extract.py $*

# Calibration logic through the OpenROAD flow, routed and timed
flow:
	bash flow/run_flow.sh

# Logic check and unit tests of the measurement code
test: deps cosim logic-check
	$(PYTHON) -m pytest -q tests

# Whole circuit at one corner
function: deps cosim layout
	signoff sim $(CONFIG) function --corner $(CORNER)

# Every configuration, whole
signoff: cosim layout
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|*/dev_*) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
