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

.PHONY: encoder-tb encoder-reset encoder-cosim encoder-check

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
