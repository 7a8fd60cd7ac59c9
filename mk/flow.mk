# ==============================================================================
# flow.mk  encoder place and route, THERM timing
# ==============================================================================

THERM_SWEEP := build/sweeps/therm_timing
THERM_SIM   := --samples 0 -j 2

.PHONY: flow therm-timing

# ------------------------------------------------------------------------------
# Stock OpenROAD flow
# ------------------------------------------------------------------------------
# Works in build/flow, or in SIGNOFF_DIR in a sign-off run, and prints the
# figures of the routed encoder.

flow: | $(VENV)
	@$(PYTHON) flow/run_flow.py

# ------------------------------------------------------------------------------
# THERM input delays
# ------------------------------------------------------------------------------
# Rewrites flow/therm_timing.tcl from the latest decision at slow_cold and
# the earliest THERM change at fast_hot. The decisions take about 20
# CPU-minutes (10 of wall time) and therm_delay about 3.

therm-timing: extraction | $(VENV)
	$(SIGNOFF) sim signoff/keaflash.toml decision --corner slow_cold --at temp=-40,125 \
		--at slice=16,29,30,31 $(THERM_SIM) --out $(THERM_SWEEP).decision
	$(SIGNOFF) sim signoff/keaflash.toml therm_delay --corner fast_hot --at temp=-40,125 \
		$(THERM_SIM) --out $(THERM_SWEEP).therm_delay
	$(PYTHON) -m keaflash.therm_timing $(THERM_SWEEP).decision \
		$(THERM_SWEEP).therm_delay flow/therm_timing.tcl
