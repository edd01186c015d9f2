# ---------------------------------------------------------------------------
# Makefile  pecsar build, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export FLOW_HOME ?= /opt/orfs/flow

LOGIC_NETLIST = build/logic/pecsar_sequencer.spice
LOGIC_SPLIT   = build/logic/pecsar_sequencer_mixed.spice
TABLES        = build/tables/gmid_nfet_01v8_tt.csv
COMPARATOR    = cells/pecsar_comparator.spice cells/pecsar_preamp.spice cells/pecsar_trim.spice cells/pecsar_latch.spice cells/pecsar_rs.spice
GDS           = build/gds/pecsar_comparator.gds
CDAC_GDS      = build/gds/pecsar_cdac.gds
SWITCH_GDS    = build/gds/pecsar_sample_switch.gds

.PHONY: all deps tools tables logic cells gds layout-png test convert conversions flow plots signoff pending check crossings clean

all: tables logic cells gds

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
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing OpenROAD flow: FLOW_HOME=$(FLOW_HOME)"; exit 1; }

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
logic: $(LOGIC_NETLIST) $(LOGIC_SPLIT)

$(LOGIC_NETLIST): rtl/pecsar_sequencer.sv logic/synth.tcl logic/cdl.tcl logic/cdl_to_spice.py
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c logic/synth.tcl
	openroad -no_init -exit logic/cdl.tcl > build/logic/cdl.log
	$(PYTHON) logic/cdl_to_spice.py build/logic/pecsar_sequencer.cdl $@

# Registers and logic for d_cosim, with the cells at the analog blocks kept
$(LOGIC_SPLIT): $(LOGIC_NETLIST) logic/split_sequencer.py
	$(PYTHON) logic/split_sequencer.py build/logic/pecsar_sequencer.v $(LOGIC_NETLIST) build/logic

# ---------------------------------------------------------------------------
# Generated cells
# ---------------------------------------------------------------------------
cells: cells/pecsar_cdac.spice

cells/pecsar_cdac.spice: cells/gen_cdac.py
	$(PYTHON) cells/gen_cdac.py --out $@

# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------
gds: $(GDS) $(CDAC_GDS) $(SWITCH_GDS)

$(GDS): layout/comparator.py layout/rules.py $(COMPARATOR)
	$(PYTHON) layout/comparator.py --out $@

$(CDAC_GDS): layout/cdac.py layout/rules.py cells/pecsar_cdac.spice
	$(PYTHON) layout/cdac.py --out $@

$(SWITCH_GDS): layout/sample_switch.py layout/rules.py cells/pecsar_sample_switch.spice
	$(PYTHON) layout/sample_switch.py --out $@

layout-png: $(GDS) $(CDAC_GDS) $(SWITCH_GDS)
	$(KLAYOUT_PYTHON) layout/plot.py --gds $(GDS) --out doc/comparator_layout.png
	$(KLAYOUT_PYTHON) layout/plot.py --gds $(CDAC_GDS) --out doc/cdac_layout.png
	$(KLAYOUT_PYTHON) layout/plot.py --gds $(SWITCH_GDS) --out doc/sample_switch_layout.png

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

# The codes and rows are printed whatever the outcome. The exit status is
# that of the two conversion rows alone, since signoff sim also fails on the
# rows that this one run cannot hold (slow mode, other corners, the model).
CONVERT_LOG = build/convert.log
ADC_LINES   = -e "CPU time" -e "^input at code centre" -e "^model at code centre" -e "^top plate at" \
              -e "^fractional code" -e "^sine point" -e "^power conversion" -e "^adc bench:" \
              -e "^[a-z_]*_lsb =" -e "^power_[a-z_]*uw =" -e "^calibration"

convert: deps logic gds
	@echo "Converting eight held inputs on the whole converter at tt in fast mode, with"
	@echo "the sequencer's registers co-simulated, beside eight points of a near-Nyquist"
	@echo "sine and a short run of three conversions with every transistor for the power:"
	@echo "three ngspice runs at once beside the model's block runs, about 10 minutes."
	@echo "Log in $(CONVERT_LOG), runs in build/convert/spec/adc."
	@rm -rf build/convert; \
	$(SIGNOFF) sim signoff/pecsar.toml adc --corner tt --at spd=1 --out build/convert > $(CONVERT_LOG) 2>&1; \
	bench=$$(ls build/convert/spec/adc/*/command.log 2>/dev/null | head -1); \
	if [ -z "$$bench" ]; then tail -n 20 $(CONVERT_LOG); \
	else grep $(ADC_LINES) $$bench; fi; \
	grep "^row " $(CONVERT_LOG); \
	grep -q "^row conversion_tt, met" $(CONVERT_LOG) && grep -q "^row conversion, met" $(CONVERT_LOG)

# Outside CI: the held inputs with every transistor of the sequencer at the
# three corners in both modes, six runs of about 30 minutes at once.
CONVERSIONS_LOG = build/conversions.log

conversions: deps logic gds
	@echo "Converting eight held inputs with every transistor at tt, ss_cold and ff_hot in"
	@echo "both modes: six runs of over an hour on six cores, with the sine points at"
	@echo "tt in fast mode. Log in $(CONVERSIONS_LOG), runs in build/conversions/spec/adc."
	@rm -rf build/conversions; mkdir -p build; status=0; \
	PECSAR_EVERY_TRANSISTOR=1 $(SIGNOFF) sim signoff/pecsar.toml adc --corner tt,ss_cold,ff_hot --at spd=0,1 \
	  -j 6 --out build/conversions > $(CONVERSIONS_LOG) 2>&1 || status=1; \
	for bench in build/conversions/spec/adc/*/command.log; do \
	  echo "$$bench"; grep $(ADC_LINES) -e "^held inputs:" $$bench; \
	done; \
	grep "^row " $(CONVERSIONS_LOG); exit $$status

# ---------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow, as the flow bench runs it
# ---------------------------------------------------------------------------
flow: deps
	logic/flow.sh build/flow

# ---------------------------------------------------------------------------
# Datasheet plots, from the sign-off run folders under PLOT_BUILD
# ---------------------------------------------------------------------------
PLOT_BUILD ?= build

plots: deps
	$(PYTHON) doc/plots/transfer.py $(PLOT_BUILD)
	$(PYTHON) doc/plots/model.py $(PLOT_BUILD)
	$(PYTHON) doc/plots/timing.py $(PLOT_BUILD)

# Both configurations run whatever the first one gives, and the open items
# are printed after them in every case.
signoff: deps all
	@status=0; \
	$(SIGNOFF) run signoff/comparator.toml -j $(JOBS) || status=1; \
	$(SIGNOFF) run signoff/sample_switch.toml -j $(JOBS) || status=1; \
	$(SIGNOFF) run signoff/cdac.toml -j $(JOBS) || status=1; \
	$(SIGNOFF) run signoff/pecsar.toml -j $(JOBS) || status=1; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: deps all test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# ---------------------------------------------------------------------------
# Crossing corners, outside CI
# ---------------------------------------------------------------------------
CROSSINGS         = crossings/pecsar_crossings.toml
CROSSING_CORNERS  = ss_cold_1v89,ss_hot_1v71,ff_hot_1v71,ss_cold_rc_low,ff_hot_rc_high
CROSSING_BENCHES  = comparator_decision comparator_noise sample_switch cdac_step residue sequencer_smoke

# The sampled rows stay out of the first run, because the residue's 30
# samples at five corners would take hours. The offset keeps its 30 samples.
crossings: deps all
	@mkdir -p build/crossings; status=0; \
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	  -j $(JOBS) --out build/crossings/blocks > build/crossings/blocks.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) comparator_offset --corner $(CROSSING_CORNERS) \
	  -j $(JOBS) --out build/crossings/offset > build/crossings/offset.log 2>&1 || status=1; \
	grep -h "^row " build/crossings/blocks.log build/crossings/offset.log; exit $$status

clean:
	rm -rf build
