# ==============================================================================
# Makefile      gonpathfilter builds, benches and checks
# ==============================================================================

PYTHON    ?= python3
IVERILOG  ?= iverilog
CONFIG     = signoff/gonpathfilter.toml
CONFIGS    = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV       = build/venv
RTL_BUILD  = build/rtl
RTL        = rtl/npf_seq.sv rtl/npf_seq_cosim.sv

# the measurement scripts run under signoff find the project's Python first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# numpy on one thread, as every simulation is
export OMP_NUM_THREADS      := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all rtl venv tones gds extract resp logic flow model model-bench crossings test signoff pending check clean

all: rtl

# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------

rtl: $(RTL_BUILD)/npf_seq.vvp

# Icarus image loaded by the d_cosim model (simulation="ivlng")
$(RTL_BUILD)/npf_seq.vvp: $(RTL) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -s npf_seq_cosim -o $@ $(RTL)

$(RTL_BUILD):
	mkdir -p $@

venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# generated multi-tone source of the response bench
tones: venv
	python3 -m npfmeasure.tones benches/resp_tones.inc

# drawn core and its blocks, each script writing its own GDS under build/gds/
gds:
	@mkdir -p build/gds
	@for script in layout/section.py layout/cbb.py layout/core.py; do \
	  echo "klayout $$script"; \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $$script || exit 1; \
	done

# Magic's flat extraction of the core, its fingers merged into the schematic's
# devices so that the benches evaluate no more transistors than the schematic
extract: gds
	signoff extract signoff/npf_core.toml npf_core
	$(PYTHON) scripts/merge_fingers.py

# ------------------------------------------------------------------------------
# Main job and checks
# ------------------------------------------------------------------------------

# response at 800 MHz, typical corner, schematic
resp: rtl venv
	signoff sim $(CONFIG) resp --corner tt --at flo=8e8 --samples 0

# Block benches at the crossings of the specified ranges, outside CI. The
# configuration is written into build/ so that CI never runs it.
CROSS_DIR     = build/crossings
CROSS_BENCHES = clkgen bias outstage core
CROSS_CORNERS = ss_cold_hv ff_hot_lv ss_bcs ff_wcs

crossings: rtl venv
	@mkdir -p $(CROSS_DIR)
	@printf '%s\n' 'include = "$(CONFIG)"' \
	  '[[corner]]' 'name = "ss_cold_hv"' 'process = "ss"' 'vdd = 1.32' 'temp = -40' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' \
	  '[[corner]]' 'name = "ff_hot_lv"' 'process = "ff"' 'vdd = 1.08' 'temp = 85' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	  '[[corner]]' 'name = "ss_bcs"' 'process = "ss"' 'vdd = 1.08' 'temp = -40' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	  '[[corner]]' 'name = "ff_wcs"' 'process = "ff"' 'vdd = 1.32' 'temp = 85' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' > $(CROSS_DIR)/crossings.toml
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	  signoff sim $(CROSS_DIR)/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out $(CROSS_DIR)/$$bench.$$corner > $(CROSS_DIR)/$$bench.$$corner.log 2>&1; \
	  echo "$$bench $$corner: exit $$?, log $(CROSS_DIR)/$$bench.$$corner.log"; \
	done; done

# LPTV model at 800 MHz and its sweep over fLO, on the hand-filled typical parameters
MODEL_PARAMS = tests/cases/model_tt.toml

model: venv
	python3 -m npfmodel $(MODEL_PARAMS) --flo 8e8
	python3 -m npfmodel.sweep $(MODEL_PARAMS) build/model

# model bench at the typical corner: block parameters, model and transistors
model-bench: rtl venv extract
	signoff sim $(CONFIG) model --corner tt --at transistors=1

# sequencer testbench and reset test in Icarus
logic:
	$(PYTHON) scripts/logic_bench.py

# sequencer through the stock OpenROAD flow, routed slack at slow and fast
flow:
	$(PYTHON) flow/run.py

test: venv
	python3 -m pytest -q -rx tests

# CPU time of every simulation, summed from the children of each run
signoff: rtl venv
	@rm -f build/cpu_minutes.txt
	@status=0; for config in $(CONFIGS); do \
	  $(PYTHON) scripts/cpu_time.py signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: rtl venv extract
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "CPU time of the sign-off runs (limit 200 CPU-minutes):"; \
	$(PYTHON) scripts/cpu_time.py --sum || status=1; \
	exit $$status

clean:
	rm -rf build
