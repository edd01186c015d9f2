# ---------------------------------------------------------------------------
# Makefile  pecsar build, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

LOGIC_NETLIST = build/logic/pecsar_sequencer.spice
TABLES        = build/tables/gmid_nfet_01v8_tt.csv

.PHONY: all deps tools tables logic cells test convert signoff pending check clean

all: tables logic cells

# ---------------------------------------------------------------------------
# Tools and packages
# ---------------------------------------------------------------------------
deps: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice yosys openroad iverilog $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "missing kit: PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# ---------------------------------------------------------------------------
# Sizing tables
# ---------------------------------------------------------------------------
tables: $(TABLES)

$(TABLES): tables/gmid.py tables/switch.py tables/kit.py
	$(PYTHON) tables/gmid.py
	$(PYTHON) tables/switch.py

# ---------------------------------------------------------------------------
# Sequencer synthesis and transistor netlist
# ---------------------------------------------------------------------------
logic: $(LOGIC_NETLIST)

$(LOGIC_NETLIST): rtl/pecsar_sequencer.sv logic/synth.tcl logic/cdl.tcl logic/cdl_to_spice.py
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c logic/synth.tcl
	openroad -no_init -exit logic/cdl.tcl > build/logic/cdl.log
	$(PYTHON) logic/cdl_to_spice.py build/logic/pecsar_sequencer.cdl $@

# ---------------------------------------------------------------------------
# Generated cells
# ---------------------------------------------------------------------------
cells: cells/pecsar_cdac.spice

cells/pecsar_cdac.spice: cells/gen_cdac.py
	$(PYTHON) cells/gen_cdac.py --out $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

convert: deps logic
	$(SIGNOFF) sim signoff/pecsar.toml adc --corner tt --at spd=1 --out build/convert
	@grep -h "^code_" build/convert/spec/adc/*/command.log

signoff: deps all
	$(SIGNOFF) run signoff/pecsar.toml -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: deps all test signoff pending

clean:
	rm -rf build
