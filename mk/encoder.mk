# ==============================================================================
# encoder.mk  encoder benches and d_cosim build
# ==============================================================================

ENCODER_RTL   := rtl/kf_encoder.sv
ENCODER_BUILD := build/encoder
ENCODER_VVP   := $(ENCODER_BUILD)/kf_encoder.vvp

# A sign-off run gives each bench its own empty folder in SIGNOFF_DIR.
# Without it every target starts from a fresh folder under build/encoder.
encoder_dir = $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(ENCODER_BUILD)/$(1))

define encoder_fresh
	@command -v iverilog >/dev/null && command -v vvp >/dev/null \
		|| { echo "$@: iverilog and vvp are needed" >&2; exit 1; }
	@$(if $(SIGNOFF_DIR),mkdir -p $(1),rm -rf $(1) && mkdir -p $(1))
endef

# Runs iverilog into $(2) and prints the log only when it fails.
define encoder_compile
	@iverilog -g2012 -I tb -o $(2) $(3) > $(1)/iverilog.log 2>&1 \
		|| { cat $(1)/iverilog.log >&2; exit 1; }
endef

.PHONY: encoder-tb encoder-reset encoder-cosim encoder-check startup

# ------------------------------------------------------------------------------
# Icarus benches
# ------------------------------------------------------------------------------

encoder-tb: encoder_out = $(call encoder_dir,encoder_tb)
encoder-tb: | $(VENV)
	$(call encoder_fresh,$(encoder_out))
	@$(PYTHON) -m keaflash.encoder vectors $(encoder_out)/encoder_vectors.txt
	$(call encoder_compile,$(encoder_out),$(encoder_out)/encoder_tb.vvp,tb/encoder_tb.sv $(ENCODER_RTL))
	@vvp -n $(encoder_out)/encoder_tb.vvp +vectors=$(encoder_out)/encoder_vectors.txt > $(encoder_out)/encoder_tb.log 2>&1 \
		|| { cat $(encoder_out)/encoder_tb.log >&2; exit 1; }
	@cat $(encoder_out)/encoder_tb.log

encoder-reset: encoder_out = $(call encoder_dir,encoder_reset)
encoder-reset: | $(VENV)
	$(call encoder_fresh,$(encoder_out))
	@$(PYTHON) -m keaflash.encoder vectors $(encoder_out)/encoder_vectors.txt
	$(call encoder_compile,$(encoder_out),$(encoder_out)/encoder_reset_tb.vvp,tb/encoder_reset_tb.sv $(ENCODER_RTL))
	@vvp -n $(encoder_out)/encoder_reset_tb.vvp +vectors=$(encoder_out)/encoder_vectors.txt > $(encoder_out)/encoder_reset_tb.log 2>&1 \
		|| { cat $(encoder_out)/encoder_reset_tb.log >&2; exit 1; }
	@cat $(encoder_out)/encoder_reset_tb.log

# ------------------------------------------------------------------------------
# d_cosim image
# ------------------------------------------------------------------------------
# ngspice loads this file through ivlng, so kf_encoder must be its only root.

encoder-cosim: $(ENCODER_VVP)

$(ENCODER_VVP): $(ENCODER_RTL)
	@mkdir -p $(@D)
	@iverilog -g2012 -o $@ $(ENCODER_RTL)

# ------------------------------------------------------------------------------
# Model tests and d_cosim smoke run
# ------------------------------------------------------------------------------

encoder-check: $(ENCODER_VVP) | $(VENV)
	@$(PYTHON) -m pytest -q tests/test_encoder.py tests/test_cosim.py

# ------------------------------------------------------------------------------
# Start-up from zero supplies
# ------------------------------------------------------------------------------
# The whole converter at slow_cold, one VIN level a run, first with VDDA, the
# references and IBIAS rising together over 100 ns, then with IBIAS rising
# last in one period, which leaves all of NBIAS's charge after the supplies
# are up, and that case once more at 125 C. signoff sim prints every run's
# figures. One run at a time, each about 13 to 17 CPU-minutes, 2.5 hours in
# all.

STARTUP_OUT   := build/sweeps/startup
STARTUP_CODES ?= 1,8,16,23,30
STARTUP_SIM   := --corner slow_cold --samples 0 -j 1
STARTUP_LATE  := --at bias_start=40 --at bias_ramp=1 --at hold=40
STARTUP_TIME  := /usr/bin/time -f "%U s user, %S s system, %e s wall"

startup: encoder-cosim extraction
	$(STARTUP_TIME) $(SIGNOFF) sim signoff/keaflash.toml startup $(STARTUP_SIM) \
		--at code=$(STARTUP_CODES) --out $(STARTUP_OUT).together
	$(STARTUP_TIME) $(SIGNOFF) sim signoff/keaflash.toml startup $(STARTUP_SIM) \
		--at code=$(STARTUP_CODES) $(STARTUP_LATE) --out $(STARTUP_OUT).bias_last
	$(STARTUP_TIME) $(SIGNOFF) sim signoff/keaflash.toml startup $(STARTUP_SIM) \
		--at code=1,16,30 --at temp=125 $(STARTUP_LATE) --out $(STARTUP_OUT).bias_last_hot
