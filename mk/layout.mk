# ==============================================================================
# layout.mk  drawn array, kit-rule check and layout view
# ==============================================================================

# Also usable alone, as make -f mk/layout.mk layout.
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export PDK_ROOT ?= /opt/pdk

ARRAY_GDS  := build/gds/kf_array.gds
ARRAY_VIEW := doc/kf_array_layout.png

.PHONY: layout kit-rules layout-view

layout: $(ARRAY_GDS)

$(ARRAY_GDS): layout/kf_array.py
	$(PYTHON) layout/kf_array.py --out $@

kit-rules: $(ARRAY_GDS)
	$(PYTHON) layout/kit_rules.py $(ARRAY_GDS)

# The view is committed, so it is remade only on request.
layout-view: $(ARRAY_GDS)
	$(PYTHON) layout/plot_layout.py $(ARRAY_GDS) $(ARRAY_VIEW)
