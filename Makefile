# ==============================================================================
# Makefile   INTAC build, simulation and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

PYTHON   ?= python3
KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS   = $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup syn cells layout flow flow-plot area sim test pytest signoff crossings gmid clean

all: syn cells layout

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt tools/setup.sh
	sh tools/setup.sh
	mkdir -p build && touch $@

# ------------------------------------------------------------------------------
# Clock generator synthesis
# ------------------------------------------------------------------------------

syn: build/syn/intac_clkgen.sp

build/syn/intac_clkgen.sp: rtl/intac_clkgen.sv $(wildcard syn/*) tools/bundle_cells.py
	sh syn/run_syn.sh
	$(PYTHON) tools/bundle_cells.py $@ $(KIT_SPICE) $@

# ------------------------------------------------------------------------------
# Kit cells of the benches
# ------------------------------------------------------------------------------

# The drive bench's clock comes from a kit buffer. Sign-off drops a deck's
# include of the kit library, so the cell is copied into build/ instead.
cells: build/cells/drive_clock.sp

build/cells/drive_clock.sp: $(KIT_SPICE)
	mkdir -p $(@D)
	sed -n '/^\.subckt sg13g2_buf_4 /,/^\.ends/p' $(KIT_SPICE) > $@.tmp
	grep -q '^\.ends' $@.tmp
	mv $@.tmp $@

# ------------------------------------------------------------------------------
# Drawn demodulator
# ------------------------------------------------------------------------------

GDS = build/gds/intac_bootdrv.gds build/gds/intac_demod.gds

layout: $(GDS)

$(GDS) &: layout/intac_demod.py | setup
	$(PYTHON) layout/intac_demod.py

# ------------------------------------------------------------------------------
# Clock generator place and route
# ------------------------------------------------------------------------------

# The kit's OpenROAD flow runs in build/flow and prints the slack at slow and
# fast and the detailed-route violations. The layout plot is drawn from the
# last run's GDS.
flow:
	$(PYTHON) flow/run.py

flow-plot:
	$(PYTHON) flow/plot_layout.py build/flow doc/plots/intac_clkgen_layout.png

# The IP's area: the drawn demodulator, the routed clock generator's core and
# an estimate of the undrawn blocks from their devices.
area: layout
	mkdir -p build/flow
	$(PYTHON) flow/run.py > build/flow/area_run.log
	$(PYTHON) tools/area_estimate.py --gds intac_demod=build/gds/intac_demod.gds \
	  --clkgen $$(sed -n 's/^core_area_um2 = //p' build/flow/area_run.log)

# ------------------------------------------------------------------------------
# Simulation and sign-off
# ------------------------------------------------------------------------------

sim: setup syn cells layout
	signoff sim signoff/intac.toml chain --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup syn cells layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/signoff_$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

test: pytest signoff

# ------------------------------------------------------------------------------
# Corner crossings (outside CI)
# ------------------------------------------------------------------------------

# The block benches run once at each crossing corner of benches/crossings.toml,
# which stays outside signoff/ so that CI never runs it. A run that misses a
# row or stops still leaves its log, and the table lists it.
CROSSING_BENCHES = startup ota_op loops noise gainstage_tran drive clkview supply
CROSSING_CORNERS = slow_cold fast_hot_low ss_rc_best ff_rc_worst
CROSSING_INPUTS  = benches/crossings.toml $(wildcard spice/*.sp benches/*.sp benches/include/*.sp meas/*.py) \
                   build/syn/intac_clkgen.sp build/cells/drive_clock.sp $(GDS)
CROSSING_LOGS    = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)_$(corner).log))
CROSSING_JOBS   ?= 2

define crossing_run
build/crossings/$(1)_$(2).log: $$(CROSSING_INPUTS)
	@mkdir -p $$(@D)
	rm -rf build/crossings/$(1)_$(2)
	signoff sim benches/crossings.toml $(1) --corner $(2) --out build/crossings/$(1)_$(2) > $$@.tmp 2>&1; \
	  echo "signoff exit $$$$?" >> $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(eval $(call crossing_run,$(bench),$(corner)))))

crossings: setup syn cells layout
	$(MAKE) -j $(CROSSING_JOBS) crossing-runs
	@$(PYTHON) tools/crossings_table.py --benches "$(CROSSING_BENCHES)" --corners "$(CROSSING_CORNERS)" \
	  > build/crossings/table.txt; status=$$?; cat build/crossings/table.txt; exit $$status

.PHONY: crossing-runs
crossing-runs: $(CROSSING_LOGS)

# ------------------------------------------------------------------------------
# Datasheet plots and table
# ------------------------------------------------------------------------------

# RUN is the spec folder of a finished sign-off run, and RUN_LABEL names it on
# every plot and in the table. The model's noise plot needs MODEL_NOISE, so
# give PLOT_OPTIONS=--no-model-noise to leave it out on purpose.
RUN          ?= build/signoff/intac/spec
RUN_LABEL    ?= sign-off run in $(RUN)
MODEL_NOISE  ?= build/model/noise_density.csv
PLOT_OPTIONS ?=

.PHONY: plots datasheet-table

plots:
	$(PYTHON) tools/datasheet_plots.py --run $(RUN) --label "$(RUN_LABEL)" \
	  --model-noise $(MODEL_NOISE) --out doc/plots $(PLOT_OPTIONS)

datasheet-table:
	@$(PYTHON) tools/datasheet_table.py --run $(RUN) --label "$(RUN_LABEL)"

# ------------------------------------------------------------------------------
# Model records (outside CI)
# ------------------------------------------------------------------------------

# Each long record takes the parameters that the model bench writes at tt.
# The records write their tables into build/model/ and print their figures.
MODEL_RUN    = build/model/tt
MODEL_PARAMS = $(MODEL_RUN)/spec/model/tt/model_params.json
MODEL_INPUTS = $(wildcard model/*.py spice/*.sp meas/*.py benches/include/*.sp) \
               build/syn/intac_clkgen.sp build/syn/intac_clkgen_cosim.sp $(GDS)

.PHONY: model-params model-noise model-ripple model-mismatch model-records

$(MODEL_PARAMS): $(MODEL_INPUTS)
	rm -rf $(MODEL_RUN)
	signoff sim signoff/intac.toml model --corner tt --out $(MODEL_RUN)
	test -f $@

model-params: setup syn cells layout $(MODEL_PARAMS)

model-noise: model-params
	@mkdir -p build/model
	$(PYTHON) -m model noise --params $(MODEL_PARAMS) --out build/model/noise_density.csv \
	  > build/model/noise.txt; status=$$?; cat build/model/noise.txt; exit $$status

model-ripple: model-params
	@mkdir -p build/model
	$(PYTHON) -m model ripple --params $(MODEL_PARAMS) --out build/model/ripple.csv \
	  > build/model/ripple.txt; status=$$?; cat build/model/ripple.txt; exit $$status

model-mismatch: model-params
	@mkdir -p build/model
	$(PYTHON) -m model mismatch --params $(MODEL_PARAMS) --out build/model/mismatch.csv \
	  > build/model/mismatch.txt; status=$$?; cat build/model/mismatch.txt; exit $$status

model-records: model-noise model-ripple model-mismatch

gmid: setup
	$(PYTHON) sizing/gmid_sweep.py

clean:
	rm -rf build
