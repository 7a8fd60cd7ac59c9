# ==============================================================================
# venv.mk  Python environment from requirements.txt
# ==============================================================================

# Included by the Makefile and by mk/layout.mk when that is used alone.
ifndef VENV

VENV   := .venv
PYTHON := $(VENV)/bin/python

# the benches' post scripts and commands call python3 from PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# pip fills the folder without touching it, so it is touched last to stay
# newer than requirements.txt
$(VENV): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $(VENV)

endif
