# =============================================================================
# Makefile  BIELNA simulation, sweeps and sign-off
# =============================================================================

PYTHON  ?= python3
CORNER  ?= tt_027C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EXTRACT := signoff extract signoff/bielna_core.toml bielna_core \
           && signoff extract signoff/bielna_bias.toml bielna_bias \
           && signoff extract signoff/bielna_load.toml bielna_load
BENCHES := tran noise sparam stability modes turn_on gain_step stability_pad
# The half core's rows are half as long, so four met3 trunks keep the
# single-ended core's trunk pitch. Seven would cover most of the rows and add
# 5 fF from G to MID.
CORE_DIFF := --cell bielna_core_diff --m1-fingers 220 --m1-width 2.31 --m3-fingers 4 --feeds 4

.PHONY: all install gmid layout layout-plot area bias-sweep cascode-sweep supply-case linearity linearity-extracted crossings match-centre coil-sweep pad-clamp freq-plots touchstone plots model typical test signoff clean

all: gmid layout

# -----------------------------------------------------------------------------
# Python packages
# -----------------------------------------------------------------------------
install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# -----------------------------------------------------------------------------
# Drawn cells and the core's gate resistance
# -----------------------------------------------------------------------------
layout: install
	$(PYTHON) layout/bielna_core.py build/gds/bielna_core.gds
	$(PYTHON) scripts/gate_resistance.py build/gds/bielna_core.gds --spice build/gate/bielna_gate.spice
	$(PYTHON) layout/bielna_core.py build/gds/bielna_core_diff.gds $(CORE_DIFF)
	$(PYTHON) scripts/gate_resistance.py build/gds/bielna_core_diff.gds --cell bielna_core_diff \
		--param rgate_diff --spice build/gate/bielna_gate_diff.spice
	$(PYTHON) layout/bielna_bias.py build/gds/bielna_bias.gds
	$(PYTHON) layout/bielna_load.py build/gds/bielna_load.gds
	$(PYTHON) layout/bielna_esd.py build/gds/bielna_esd.gds
	$(PYTHON) layout/bielna_gate_coil.py build/gds/bielna_gate_coil.gds --model build/gate_coil/bielna_gate_coil.spice
	# The kit's diodes carry a 0.6 nohm series resistor whose internal node
	# leaks about 1 uA through rounding, so the simulated pad cell sets rs_int=0
	signoff extract signoff/bielna_esd.toml bielna_esd
	sed -E 's/(sky130_fd_pr__diode_[a-z0-9_]+ .*)$$/\1 rs_int=0/' build/extracted/bielna_esd.spice > build/extracted/bielna_esd_rs0.spice

layout-plot: install
	$(PYTHON) layout/bielna_core.py build/gds/bielna_core.gds --png doc/bielna_core_layout.png
	$(PYTHON) layout/bielna_core.py build/gds/bielna_core_diff.gds $(CORE_DIFF) --png doc/bielna_core_diff_layout.png
	$(PYTHON) layout/bielna_bias.py build/gds/bielna_bias.gds --png doc/bielna_bias_layout.png
	$(PYTHON) layout/bielna_load.py build/gds/bielna_load.gds --png doc/bielna_load_layout.png
	$(PYTHON) layout/bielna_esd.py build/gds/bielna_esd.gds --png doc/bielna_esd_layout.png
	$(PYTHON) layout/bielna_gate_coil.py build/gds/bielna_gate_coil.gds --png doc/bielna_gate_coil_layout.png

# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------
gmid: install
	$(PYTHON) scripts/gmid.py

bias-sweep: gmid
	$(PYTHON) scripts/bias_sweep.py

cascode-sweep: install
	$(PYTHON) scripts/cascode_sweep.py

supply-case: install
	$(PYTHON) scripts/supply_case.py

# -----------------------------------------------------------------------------
# Design records outside CI
# -----------------------------------------------------------------------------
linearity: layout
	$(PYTHON) scripts/two_tone.py --low-gain --record doc/linearity.rst --plot doc/two_tone.png
	$(PYTHON) scripts/two_tone.py --top bielna_diff --corner tt_027C_1v80 --corner ff_n40C_1v98 \
	    --no-p1db --record doc/linearity.rst

linearity-extracted: layout
	$(EXTRACT)
	$(PYTHON) scripts/two_tone.py --extracted --no-p1db --record doc/linearity_extracted.rst

.PHONY: stress
stress: install
	$(PYTHON) scripts/stress.py --record doc/stress.rst

.PHONY: p1db-attempts
p1db-attempts: install
	$(PYTHON) scripts/p1db_attempts.py --record doc/p1db_attempts.rst

area: layout
	$(PYTHON) scripts/area.py --record doc/area.rst

crossings: layout
	$(PYTHON) scripts/crossings.py

match-centre: layout
	$(PYTHON) scripts/match_centre.py

coil-sweep: install
	$(PYTHON) scripts/coil_sweep.py

pad-clamp: layout
	$(PYTHON) scripts/pad_clamp.py --record doc/pad_clamp.rst

# -----------------------------------------------------------------------------
# Datasheet plots and the model
# -----------------------------------------------------------------------------
freq-plots: layout
	$(EXTRACT)
	$(PYTHON) scripts/freq_plots.py
	$(PYTHON) scripts/freq_plots.py --top bielna_diff

touchstone: layout
	$(EXTRACT)
	$(PYTHON) scripts/touchstone.py

plots: freq-plots linearity layout-plot

model: layout
	signoff sim signoff/bielna.toml model --samples 0

# -----------------------------------------------------------------------------
# Benches at the typical corner
# -----------------------------------------------------------------------------
# The benches run side by side, each in its own folder under build/signoff/
typical: layout
	@mkdir -p build
	@$(MAKE) --no-print-directory -j $(words $(BENCHES)) $(addprefix typical-,$(BENCHES))
	@head -n 2 build/signoff/bielna.sim.tran/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/bielna.sim.$$bench/spec/table.md; done

typical-%:
	@signoff sim signoff/bielna.toml $* --corner $(CORNER) --samples 0 > build/typical-$*.log 2>&1 || { cat build/typical-$*.log; exit 1; }
	@grep -v '^row \|^Not a sign-off' build/typical-$*.log

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# Each configuration in its own folder, side by side. A run counts only if
# its last line is SIGNOFF PASS or OPEN.
signoff:
	@mkdir -p build
	@$(MAKE) --no-print-directory -j $(words $(CONFIGS)) --output-sync=target $(addprefix signoff-,$(notdir $(basename $(CONFIGS))))

signoff-%:
	@signoff run signoff/$*.toml > build/signoff-$*.log 2>&1; status=$$?; cat build/signoff-$*.log; \
	tail -n 1 build/signoff-$*.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' && exit $$status; exit 1

clean:
	rm -rf build
