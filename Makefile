# ==============================================================================
# Makefile  keaflash build, benches and tests
# ==============================================================================

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := typical slow_cold fast_hot cross_fast cross_slow

export PDK_ROOT ?= /opt/pdk
export PDK      ?= ihp-sg13g2

.PHONY: all sizing typ hist therm-delay offsets decisions crossings sinad model-mismatch plots test unit signoff pending clean

all: encoder-cosim layout extraction

include mk/venv.mk
include mk/encoder.mk
include mk/layout.mk
include mk/flow.mk

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

sizing: | $(VENV)
	$(PYTHON) -m keaflash.sizing --out build/sizing $(CORNERS)

# ------------------------------------------------------------------------------
# Converter runs
# ------------------------------------------------------------------------------

typ: encoder-cosim extraction | $(VENV)
	$(SIGNOFF) sim signoff/keaflash.toml ramp --corner typical --samples 0
	$(PYTHON) -m keaflash.ramp --table build/signoff/keaflash.sim.ramp/spec/ramp/typical

# The thresholds bench runs at every supply and temperature of its rows, so
# hist takes the typical point alone.
hist: extraction | $(VENV)
	$(SIGNOFF) sim signoff/keaflash.toml thresholds --corner typical --at temp=27 --at vdd=1.2 \
		--samples 0 --out build/sweeps/hist
	$(PYTHON) -m keaflash.thresholds --table build/sweeps/hist/spec/thresholds/typical_temp_27*_vdd_1.2

therm-delay: extraction | $(VENV)
	$(SIGNOFF) sim signoff/keaflash.toml therm_delay --corner fast_hot --at temp=-40,125 --samples 0

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------
# sinad runs the model bench at typical and prints its parameters and
# spectrum. model-mismatch gives the whole converter's DNL and INL with each
# latch's offset, 30 samples at typical, about 40 CPU-minutes.

sinad: extraction | $(VENV)
	$(SIGNOFF) sim signoff/keaflash.toml model --corner typical --at temp=27 --samples 0 --out build/sweeps/sinad
	@cat build/sweeps/sinad/spec/model/typical_temp_27*/model_report.txt

model-mismatch: extraction | $(VENV)
	$(SIGNOFF) sim signoff/keaflash.toml model_mismatch --corner typical --samples 30 \
		-j $(JOBS) --out build/sweeps/model_mismatch
	$(PYTHON) -m keaflash.slices build/sweeps/model_mismatch model_mismatch dnl_lsb

# The datasheet's curves come from the run folders of one sign-off run.
RUN ?= build/signoff/keaflash

plots: | $(VENV)
	$(PYTHON) -m keaflash.datasheet_plots $(RUN) doc
	$(PYTHON) layout/plot_layout.py build/gds/kf_array.gds doc/kf_array_layout.png

# ------------------------------------------------------------------------------
# Slice sweeps
# ------------------------------------------------------------------------------
# The offset and decision benches measure the slice set by their parameter
# slice. These sweeps take the slices that the gain profile makes worst and
# print each slice's figures. About 4 CPU-hours for offsets, 30 CPU-minutes
# for decisions; JOBS sets the cores.

SLICES ?= 16,29,30,31
JOBS   ?= 8

offsets: extraction | $(VENV)
	$(SIGNOFF) sim signoff/keaflash.toml offset --corner typical,slow_cold --samples 30 \
		--at slice=$(SLICES) -j $(JOBS) --out build/sweeps/offsets
	$(PYTHON) -m keaflash.slices build/sweeps/offsets offset offset_mv

decisions: extraction | $(VENV)
	$(SIGNOFF) sim signoff/keaflash.toml decision --corner slow_cold --samples 0 \
		--at slice=$(SLICES) --at temp=-40,125 -j $(JOBS) --out build/sweeps/decisions
	$(PYTHON) -m keaflash.slices build/sweeps/decisions decision delay_ns

# ------------------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------------------
# The slice benches once at cross_fast and cross_slow, which no row takes
# (design notes 7). About an hour of CPU. signoff sim exits 1 on a missed
# row, and kickback and settle miss there, so make goes on past each run and
# says so.

CROSSING := --corner cross_fast,cross_slow --samples 0 -j $(JOBS)

crossings: extraction | $(VENV)
	-$(SIGNOFF) sim signoff/keaflash.toml offset $(CROSSING) --out build/sweeps/crossings.offset
	-$(SIGNOFF) sim signoff/keaflash.toml decision $(CROSSING) --at temp=-40,125 \
		--out build/sweeps/crossings.decision
	-$(SIGNOFF) sim signoff/keaflash.toml therm_delay $(CROSSING) --at temp=-40,125 \
		--out build/sweeps/crossings.therm_delay
	-$(SIGNOFF) sim signoff/keaflash.toml kickback $(CROSSING) --out build/sweeps/crossings.kickback
	-$(SIGNOFF) sim signoff/keaflash.toml stress $(CROSSING) --at temp=-40,125 \
		--out build/sweeps/crossings.stress
	-$(SIGNOFF) sim signoff/keaflash.toml settle $(CROSSING) --out build/sweeps/crossings.settle

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit signoff pending

unit: encoder-cosim | $(VENV)
	$(PYTHON) -m pytest -q tests

signoff: encoder-cosim layout extraction | $(VENV)
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
