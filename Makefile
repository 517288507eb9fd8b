# ==========================================================================
# Makefile  BIELNA simulation and characterisation targets
# ==========================================================================

PYTHON ?= python3

.PHONY: gmid

gmid:
	$(PYTHON) scripts/gmid.py
