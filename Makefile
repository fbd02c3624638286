# ------------------------------------------------------------------------------
# Makefile   build, main run and tests of the bandgap macro
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

CTRL_V     = build/rtl/bgr_ctrl.v
CTRL_JSON  = build/rtl/bgr_ctrl.json
CTRL_SPICE = build/rtl/bgr_ctrl.spice
CTRL_VVP   = build/rtl/bgr_ctrl_cosim.vvp
CTRL_MODEL = build/rtl/bgr_ctrl_cosim.spice
KIT_V      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

FLOW_DONE  = build/flow/flow.done
CTRL_FINAL = build/flow/results/sky130hd/bgr_ctrl/base/6_final.v

.PHONY: all rtl cosim flow taps check-taps unit ctrl-test logic signoff test times clean

# ------------------------------------------------------------------------------
# Main run: the whole macro at the typical corner
# ------------------------------------------------------------------------------
# The bench simulates the routed controller and the extracted core, so both
# are built first.
all: rtl layout
	$(SIGNOFF) sim signoff/bgr.toml whole --corner tt

# ------------------------------------------------------------------------------
# Controller netlist of kit cells, and its Icarus build for d_cosim
# ------------------------------------------------------------------------------
rtl: $(CTRL_SPICE) cosim

cosim: $(CTRL_VVP) $(CTRL_MODEL)

$(CTRL_V) $(CTRL_JSON) &: rtl/bgr_ctrl.sv scripts/synth_ctrl.tcl
	yosys -q -c scripts/synth_ctrl.tcl

$(CTRL_SPICE): $(CTRL_JSON) scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $(CTRL_JSON) -o $(CTRL_SPICE)

# The benches run the routed netlist of the stock flow. Its fill and tap
# cells are left out of the netlist by the flow, and it has no supply pins.
$(CTRL_VVP): $(FLOW_DONE) scripts/bgr_ctrl_cosim.v
	mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s bgr_ctrl_cosim -o $@ \
	  $(KIT_V)/primitives.v $(KIT_V)/sky130_fd_sc_hd.v $(CTRL_FINAL) scripts/bgr_ctrl_cosim.v

# The model card carries the absolute path of the compiled netlist, because
# ngspice runs in each bench's own folder. Its output delay is longer than
# the benches' largest time step: d_cosim cannot take back a step, and with
# the default 1 ns ngspice abandoned steps after Icarus had moved on.
$(CTRL_MODEL): $(CTRL_VVP)
	printf '%s\n' '* bgr_ctrl_cosim.spice   model card of the controller logic' \
	  '.model bgr_ctrl_logic d_cosim simulation="ivlng" delay=100n' \
	  '+ sim_args=["$(abspath $(CTRL_VVP))"]' > $@

# ------------------------------------------------------------------------------
# Controller through the stock flow
# ------------------------------------------------------------------------------
# The flow starts afresh, because its own rules do not follow every setting.
flow: $(FLOW_DONE)

$(FLOW_DONE): rtl/bgr_ctrl.sv $(wildcard flow/bgr_ctrl/*) scripts/flow_ctrl.sh
	rm -rf build/flow
	bash scripts/flow_ctrl.sh
	touch $@

# ------------------------------------------------------------------------------
# Generated tap network
# ------------------------------------------------------------------------------
TAPS = ptat strings

taps:
	for part in $(TAPS); do $(PYTHON) ip/gen_taps.py $$part > ip/bgr_$$part.spice; done

check-taps:
	for part in $(TAPS); do \
	  $(PYTHON) ip/gen_taps.py $$part | cmp -s - ip/bgr_$$part.spice || \
	    { echo "ip/bgr_$$part.spice differs from ip/gen_taps.py output"; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
unit: check-taps
	$(PYTHON) -m pytest -q tests

ctrl-test: rtl
	bash tests/ctrl/run.sh

logic: rtl
	$(PYTHON) benches/logic.py

# The drawn core is signed off first, because the macro simulates its
# extracted netlist.
signoff: rtl layout flow
	for config in bgr_core bgr; do \
	  $(SIGNOFF) run signoff/$$config.toml 2>&1 | tee build/signoff_$$config.log; \
	  tail -n 1 build/signoff_$$config.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: unit ctrl-test signoff

# Wall time per bench of the last sign-off run, with the ngspice CPU time that
# the command benches log
times:
	$(PYTHON) scripts/bench_times.py build/signoff/bgr

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------------------
.PHONY: layout layout-png

CORE_GDS = build/layout/bgr_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/bgr_core.py ip/bgr_core.spice ip/bgr_ptat.spice
	$(PYTHON) layout/bgr_core.py -o $(CORE_GDS)

layout-png: $(CORE_GDS) layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$(CORE_GDS) -rd png=doc/bgr_core_layout.png

# ------------------------------------------------------------------------------
# Runs outside CI, results recorded in doc/
# ------------------------------------------------------------------------------
.PHONY: crossings skew spread

crossings: rtl layout
	bash scripts/crossings.sh

# JOBS sets the cores of each corner's trim run (two corners run at once).
skew: rtl layout
	bash scripts/skew.sh

spread: rtl layout
	mkdir -p build/spread
	for corner in tt ss_cold ff_hot sf fs; do \
	  $(SIGNOFF) sim scripts/spread.toml codes --corner $$corner --samples 30 \
	    --out build/spread/$$corner > build/spread/$$corner.log 2>&1 || exit 1; \
	done
	cat build/spread/*.log
	for log in build/spread/*/spec/codes/*/command.log; do \
	  echo "$$log: $$(grep -E '^(refused|slope_code|level_code|step[0-2]_code)( =|:)' $$log | tr '\n' ' ')"; \
	done

.PHONY: review-runs datasheet

# Datasheet plots and row table from the last sign-off run of signoff/bgr.toml
# (needs matplotlib, requirements-doc.txt). COMMIT names the run's commit.
datasheet:
	$(PYTHON) scripts/plots.py
	$(PYTHON) scripts/characteristics.py --commit $(COMMIT)

review-runs: rtl layout
	mkdir -p build/dev
	$(PYTHON) scripts/review_runs.py --signoff $(SIGNOFF) | tee build/dev/review_runs.log

# ------------------------------------------------------------------------------
# Model runs outside CI, results recorded in doc/model.rst
# ------------------------------------------------------------------------------
.PHONY: model-fits model-dies model-debounce

MODEL_CORNERS = tt ss_cold ff_hot
MODEL_FITS    = $(MODEL_CORNERS:%=build/model/fit/%.json)
MODEL_SOURCES = rtl/bgr_model.sv rtl/bgr_ctrl.sv benches/model.py benches/modelfit.py \
                benches/trimflow.py benches/bgrsim.py benches/measure.py trim/routine.py \
                trim/design.py $(wildcard ip/*.spice) signoff/bgr.toml signoff/bgr.limits.toml
SIGNOFF_TRIM ?= build/signoff/bgr/spec/trim

model-fits: $(MODEL_FITS)

# The model bench fits the nominal die at one corner on one core, 10 to 20
# minutes; make -j2 runs two at a time. The exit status of signoff sim also
# judges the bench's rows, so the fit is taken once fit_record.py finds that
# the bench itself completed.
build/model/fit/%.json: $(MODEL_SOURCES) | rtl layout
	mkdir -p build/model/fit
	-$(SIGNOFF) sim signoff/bgr.toml model --corner $* -j 1 --out build/model/fit/$* \
	  > build/model/fit/$*.log 2>&1
	tail -n 5 build/model/fit/$*.log
	$(PYTHON) model/fit_record.py build/model/fit/$* $* $@

model-dies: $(MODEL_FITS)
	mkdir -p build/model
	$(PYTHON) model/dies.py --fits build/model/fit --trim $(SIGNOFF_TRIM) --out build/model/dies \
	  --dies 1000 --jobs 2 > build/model/dies.log 2>&1; status=$$?; cat build/model/dies.log; exit $$status

# The noise deck runs at each trigger temperature and corner on one core,
# through its own configuration.
model-debounce: $(MODEL_FITS) | layout
	mkdir -p build/model
	$(SIGNOFF) sim scripts/noise.toml va_noise --corner tt,ss_cold,ff_hot --at temp=17,52 -j 1 \
	  --out build/model/noise > build/model/noise.log 2>&1 || { cat build/model/noise.log; exit 1; }
	$(PYTHON) model/debounce.py --fits build/model/fit --noise build/model/noise/spec/va_noise \
	  --out build/model/debounce --jobs 2 > build/model/debounce.log 2>&1; \
	  status=$$?; cat build/model/debounce.log; exit $$status

# ------------------------------------------------------------------------------
# Noise against core current and pair area, outside CI
# ------------------------------------------------------------------------------
# Each variant is one operating point and one noise run of member 1 at tt on
# schematic copies of the core and the core amplifier; make -j2 runs two at a
# time.
.PHONY: noise-trade

TRADE        = build/noise_trade
TRADE_RUNS   = $(patsubst %,$(TRADE)/runs/%.log,$(shell $(PYTHON) scripts/noise_trade.py variants))

noise-trade: $(TRADE_RUNS)
	$(PYTHON) scripts/noise_trade.py table $(TRADE) | tee $(TRADE)/table.md

$(TRADE)/copies.done: scripts/noise_trade.py ip/bgr_core.spice ip/bgr_ptat.spice ip/bgr_coreamp.spice
	$(PYTHON) scripts/noise_trade.py copies $(TRADE)
	touch $@

$(TRADE)/runs/%.log: $(TRADE)/copies.done scripts/noise_trade.toml scripts/noise_trade.sp benches/noisesum.py
	mkdir -p $(TRADE)/runs
	$(SIGNOFF) sim scripts/noise_trade.toml trade --corner tt -j 1 -D variant=$* \
	  --out $(TRADE)/runs/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@
