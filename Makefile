# ----------------------------------------------------------------------------
# Makefile  build, tests, conversion run and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
KLAYOUT_PY ?= $(or $(PYTHON_EXE),$(PYTHON))
BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_CORNERS := ss_hot,ff_cold,ff_hot_low,tt_cold_low,tt_hot_high
CROSSING_BENCHES := bias_start lf_coeff lf_loop wake dc_quarter supply_ramp stress
JOBS    ?= $(shell nproc)

RTL       := rtl/adc_ctrl.sv
VVP       := $(BUILD)/rtl/adc_ctrl.vvp
LOGIC_NET := $(BUILD)/logic/adc_ctrl_cells.spice
OTA_GDS   := $(BUILD)/gds/ota.gds
NET_GDS   := $(BUILD)/gds/lf_net.gds
SETUP     := $(BUILD)/.setup

.PHONY: all setup tools test convert signoff check crossings tone gradient lf_reserve clean cpu-compare

all: $(VVP) $(LOGIC_NET) $(OTA_GDS) $(NET_GDS)

# ----------------------------------------------------------------------------
# set-up
# ----------------------------------------------------------------------------

tools:
	@for tool in ngspice iverilog yosys signoff $(PYTHON); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

$(SETUP): requirements.txt | tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(BUILD) && touch $@

setup: $(SETUP)

# ----------------------------------------------------------------------------
# logic
# ----------------------------------------------------------------------------

$(VVP): $(RTL) rtl/adc_ctrl_cosim.sv | tools
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s adc_ctrl_cosim $(RTL) rtl/adc_ctrl_cosim.sv

$(LOGIC_NET): $(RTL) scripts/gen_logic_spice.py $(SETUP)
	$(PYTHON) scripts/gen_logic_spice.py $(RTL) --top adc_ctrl --out $@

# ----------------------------------------------------------------------------
# drawn cells
# ----------------------------------------------------------------------------

$(BUILD)/gds/ota.gds: layout/lf_core.py
	@mkdir -p $(dir $@)
	$(KLAYOUT_PY) layout/lf_core.py ota --out $@ --report $(BUILD)/gds/ota.json

$(BUILD)/gds/lf_net.gds: layout/lf_core.py
	@mkdir -p $(dir $@)
	$(KLAYOUT_PY) layout/lf_core.py lf_net --out $@ --report $(BUILD)/gds/lf_net.json

# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

test: all $(SETUP)
	$(PYTHON) -m pytest -q tests

convert: all $(SETUP)
	signoff sim signoff/adc.toml dc_quarter --corner tt --samples 0
	@grep -E '^(trim_code |codes:|mean_code |model_mean_code )' \
	    $(BUILD)/signoff/adc.sim.dc_quarter/spec/dc_quarter/tt/command.log

signoff: all $(SETUP)
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "signoff/pending:"; sed 's/^/  /' signoff/pending; exit $$status

check: test signoff

# Crossings of the specification's ranges, outside CI (about 80 CPU minutes)
crossings: all $(SETUP)
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 0 -j $(JOBS) --out $(BUILD)/crossings
	@cat $(BUILD)/crossings/spec/table.md

# lf_loop with RESERVE_FF more on each op-amp output, outside CI and never in
# the sign-off rows (12 runs at the three corners, about 5 CPU minutes each)
RESERVE_FF ?= 150
lf_reserve: all $(SETUP)
	@signoff sim signoff/adc.toml lf_loop --corner tt,ss_cold,ff_hot --samples 0 \
	    --at reserve_ff=$(RESERVE_FF) -j $(JOBS) --out $(BUILD)/lf_reserve; status=$$?; \
	cat $(BUILD)/lf_reserve/spec/table.md; exit $$status

# Transistor-level tone run at one corner, outside CI (about 5 CPU hours for
# 512 samples): make tone CORNER=ss_cold SAMPLES=256 FREQ=46875 TRACE=NAME
# The run builds the RTL image and the drawn cells' GDS in its copy of the tree.
# CHECK=1 stops once ngspice has solved the whole deck's operating point on the
# extracted cells (about 20 CPU seconds).
CORNER  ?= tt
SAMPLES ?= 512
FREQ    ?= 39062.5
TRACE   ?=
CHECK   ?=
tone: all $(SETUP)
	$(PYTHON) scripts/tone_run.py --corner $(CORNER) --samples $(SAMPLES) --freq $(FREQ) \
	    $(if $(TRACE),--trace $(TRACE)) $(if $(CHECK),--check)

# Model run of a 0.5% linear gradient over the DAC array in both placements,
# about 20 CPU seconds. BLAS is held to one thread, since its idle threads
# otherwise double the CPU time of these small matrix steps.
gradient: $(SETUP)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) scripts/dac_gradient.py

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# CPU comparison of two commits, side by side
# ----------------------------------------------------------------------------
CPU_OLD ?= 42296a5
CPU_NEW ?= HEAD
CPU_JOBS ?= 8

cpu-compare: $(SETUP)
	$(PYTHON) scripts/cpu_compare.py $(CPU_OLD) $(CPU_NEW) --jobs $(CPU_JOBS)
