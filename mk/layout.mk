# ==============================================================================
# layout.mk  drawn array, kit-rule check and layout view
# ==============================================================================

# Also usable alone, as make -f mk/layout.mk layout.
include mk/venv.mk
export PDK_ROOT ?= /opt/pdk

SIGNOFF    ?= signoff
ARRAY_GDS  := build/gds/kf_array.gds
ARRAY_MAG  := build/extracted/kf_array.spice
ARRAY_NET  := build/extracted/kf_array.reduced.spice
ARRAY_VIEW := doc/kf_array_layout.png

.PHONY: layout extraction kit-rules layout-view

layout: $(ARRAY_GDS)

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
# Magic's capacitance extraction, as signoff writes it, reduced to the netlist
# that the converter's benches simulate: fingers merged, floating resistor
# bodies removed by the star-mesh transform.

extraction: $(ARRAY_NET)

$(ARRAY_MAG): $(ARRAY_GDS) cir/kf_array.sp cir/kf_preamp.sp cir/kf_ladder.sp
	$(SIGNOFF) extract signoff/keaflash_array.toml kf_array

$(ARRAY_NET): $(ARRAY_MAG) layout/reduce_extraction.py | $(VENV)
	$(PYTHON) layout/reduce_extraction.py $(ARRAY_MAG) $@

$(ARRAY_GDS): layout/kf_array.py | $(VENV)
	$(PYTHON) layout/kf_array.py --out $@

kit-rules: $(ARRAY_GDS) | $(VENV)
	$(PYTHON) layout/kit_rules.py $(ARRAY_GDS)

# The view is committed, so it is remade only on request.
layout-view: $(ARRAY_GDS) | $(VENV)
	$(PYTHON) layout/plot_layout.py $(ARRAY_GDS) $(ARRAY_VIEW)
