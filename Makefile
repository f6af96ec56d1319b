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

.PHONY: all setup syn cells sim test pytest signoff gmid clean

all: syn cells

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
# Simulation and sign-off
# ------------------------------------------------------------------------------

sim: setup syn
	signoff sim signoff/intac.toml chain --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup syn cells
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/signoff_$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

test: pytest signoff

gmid: setup
	$(PYTHON) sizing/gmid_sweep.py

clean:
	rm -rf build
