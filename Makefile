SHELL := /bin/bash
PYTHON ?= python3
BUILD := build

.PHONY: all rtl unit top comparator check test signoff clean crossings sensitivity mu-wide wide-space

CORNERS := typ slow_cold slow_hot fast_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: headline

# logic for d_cosim
rtl:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/sar_ctrl.vvp rtl/sar_ctrl.sv

# one npn13G2 unit: NFmin and Rs,opt over collector current
unit:
	mkdir -p $(BUILD)/unit
	cp $${PDK_ROOT:?PDK_ROOT must name the folder of the kits}/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/unit/
	cd $(BUILD)/unit && PDK=ihp-sg13g2 ngspice -b ../../benches/unit.sp > unit.log 2>&1
	! grep -Eiq '^(error|fatal)' $(BUILD)/unit/unit.log
	! grep -iq nan $(BUILD)/unit/unit_table.txt
	test $$(wc -l < $(BUILD)/unit/unit_table.txt) -eq 25
	column -t $(BUILD)/unit/unit_table.txt

# whole circuit at typical
top: rtl
	signoff sim signoff/goolna.toml top --corner typ --samples 0

# top and rf at typical, and the headline figures against their limits
HEADLINE := $(BUILD)/headline
.PHONY: headline
headline: rtl layout
	mkdir -p $(HEADLINE)
	set -o pipefail; signoff sim signoff/goolna.toml top rf --corner typ --samples 0 -j 2 --out $(HEADLINE)/run \
	  | tee $(HEADLINE)/sim.log
	$(PYTHON) benches/headline.py signoff/goolna.toml $(HEADLINE)/run/spec/values.csv

# comparator's logic input against its rail, at every corner
comparator:
	signoff sim signoff/goolna.toml comparator
	$(PYTHON) benches/comparator_check.py $(foreach corner,$(CORNERS),$(BUILD)/signoff/goolna.sim.comparator/spec/comparator/$(corner)/run.log)

test: rtl
	$(PYTHON) -c 'import pytest, numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# space beside wide metal lines on the drawn core, which the kit's deck under signoff's drc does
# not report (layout/wide_space.py)
wide-space: layout
	$(PYTHON) layout/wide_space.py $(LAYOUT)/lna_core.gds lna_core

check: test comparator wide-space signoff

clean:
	rm -rf $(BUILD)

# block benches once at the crossing corners, outside CI
# The limits are copied with the crossings added, so signoff/ stays as locked.
CROSSINGS := $(BUILD)/crossings
CROSSING_BENCHES := comparator dac core top
CROSSING_CORNERS := cross_slow_cold cross_fast_hot cross_slow_passives cross_fast_passives \
  cross_slow_hot_fast_passives cross_fast_cold_slow_passives
CROSSING_ERRORS := ^\s*(error|fatal)|error:|timestep too small|aborted|interrupted|could not|cannot|no such|unknown|undefined
crossing_empty :=
crossing_space := $(crossing_empty) $(crossing_empty)
crossing_comma := ,

define CROSSING_CORNER_LIST

# crossings of the specification's ranges
[[corner]]
name = "cross_slow_cold"
process = "ss"
vdd = 1.575
temp = -10
hbt = "wcs"
params = {vdd_logic = 1.08}

[[corner]]
name = "cross_fast_hot"
process = "ff"
vdd = 1.425
temp = 85
hbt = "bcs"
params = {vdd_logic = 1.08}

[[corner]]
name = "cross_slow_passives"
process = "tt"
vdd = 1.5
temp = 27
res = "wcs"
cap = "wcs"
hbt = "bcs"
params = {vdd_logic = 1.2}

[[corner]]
name = "cross_fast_passives"
process = "tt"
vdd = 1.5
temp = 27
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {vdd_logic = 1.2}

[[corner]]
name = "cross_slow_hot_fast_passives"
process = "ss"
vdd = 1.425
temp = 85
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {vdd_logic = 1.08}

[[corner]]
name = "cross_fast_cold_slow_passives"
process = "ff"
vdd = 1.575
temp = -10
res = "wcs"
cap = "wcs"
hbt = "bcs"
params = {vdd_logic = 1.32}
endef
export CROSSING_CORNER_LIST

# one table of figures, a row each and a column for each corner, from the lines that signoff sim prints
# Runs of a row's own parameters ("top typ iref_late=5e-06") are left out of the table.
# $(1): log, $(2): benches, $(3): corners
figure_table = awk -F': ' -v corners="$(3)" \
	  '$$1 ~ /^($(subst $(crossing_space),|,$(2))) [a-z_]+$$/ { \
	    split($$1, where, " "); count = split($$2, pairs, ", "); \
	    for (i = 1; i <= count; i++) { split(pairs[i], pair, "="); key = where[1] "." pair[1]; \
	      if (!(key in seen)) { seen[key] = 1; keys[++rows] = key }; value[key, where[2]] = pair[2] } } \
	  END { columns = split(corners, corner, " "); line = "figure"; \
	    for (j = 1; j <= columns; j++) line = line " " corner[j]; print line; \
	    for (i = 1; i <= rows; i++) { line = keys[i]; \
	      for (j = 1; j <= columns; j++) line = line " " ((keys[i], corner[j]) in value ? value[keys[i], corner[j]] : "-"); \
	      print line } }' $(1) | column -t

.PHONY: crossing-configs
crossing-configs:
	mkdir -p $(CROSSINGS)
	{ cat signoff/goolna.limits.toml; printf '%s\n' "$$CROSSING_CORNER_LIST"; } > $(CROSSINGS)/goolna.limits.toml
	sed 's#^include = .*#include = "$(CROSSINGS)/goolna.limits.toml"#' signoff/goolna.toml > $(CROSSINGS)/goolna.toml

crossings: rtl layout crossing-configs
	set -o pipefail; signoff sim $(CROSSINGS)/goolna.toml $(CROSSING_BENCHES) --samples 0 -j 2 \
	  --corner $(subst $(crossing_space),$(crossing_comma),$(CROSSING_CORNERS)) --out $(CROSSINGS)/run | tee $(CROSSINGS)/sim.log
	@set -o pipefail; $(call figure_table,$(CROSSINGS)/sim.log,$(CROSSING_BENCHES),$(CROSSING_CORNERS)) | tee $(CROSSINGS)/table.txt
	@status=0; \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  folder=$(CROSSINGS)/run/spec/$$bench/$$corner; \
	  if [ ! -s $$folder/run.log ]; then echo "FAIL $$folder: no run.log"; status=1; continue; fi; \
	  for log in $$folder/*.log; do \
	    if grep -Eiq '$(CROSSING_ERRORS)' $$log; then echo "FAIL $$log:"; grep -Ei '$(CROSSING_ERRORS)' $$log | head -3; status=1; fi; \
	  done; \
	done; done; \
	test $$status -eq 0 && echo "no error in the logs of $(words $(CROSSING_BENCHES)) benches at $(words $(CROSSING_CORNERS)) crossings"; \
	exit $$status

# output match with 5 fF less and more at the collector, slow_hot, outside CI
sensitivity: layout
	set -o pipefail; signoff sim signoff/goolna.toml core --corner slow_hot --at cextra=-5f,0,5f \
	  --out $(BUILD)/sensitivity | tee $(BUILD)/sensitivity.log
	grep -c 's21_min_db=' $(BUILD)/sensitivity.log | grep -qx 3

# mu from 0.1 to 300 GHz on the core, at every corner, outside CI
mu-wide: layout
	signoff sim signoff/goolna.toml core -j 2 --at sweep_points=600 --at sweep_start=0.1e9 \
	  --at sweep_stop=300e9 --out $(BUILD)/mu_wide
	set -o pipefail; $(PYTHON) benches/mu_wide.py $(foreach corner,$(CORNERS),$(BUILD)/mu_wide/spec/core/$(corner)_*) | column -t

# core current step at the cut with the units coupled through the substrate, outside CI
# The bench goes into a copy of the configuration, so signoff/ stays as locked.
THERMAL := $(BUILD)/thermal
THERMAL_CORNERS := typ slow_hot
define THERMAL_BENCH

[[bench]]
name = "thermal"
minutes = 10
command = "python3 benches/thermal.py"
cell = ["lna_core", "bias_dac", "comparator"]
endef
export THERMAL_BENCH

.PHONY: thermal
thermal:
	mkdir -p $(THERMAL)
	{ cat signoff/goolna.toml; printf '%s\n' "$$THERMAL_BENCH"; } > $(THERMAL)/goolna.toml
	set -o pipefail; signoff sim $(THERMAL)/goolna.toml thermal --schematic --samples 0 -j 2 \
	  --corner $(subst $(crossing_space),$(crossing_comma),$(THERMAL_CORNERS)) --out $(THERMAL)/run | tee $(THERMAL)/sim.log
	@set -o pipefail; $(call figure_table,$(THERMAL)/sim.log,thermal,$(THERMAL_CORNERS)) | tee $(THERMAL)/table.txt
	@test $$(grep -c '^thermal [a-z_]*: code=' $(THERMAL)/sim.log) -eq $(words $(THERMAL_CORNERS)) \
	  || { echo "the thermal bench printed no figures at some of $(THERMAL_CORNERS)"; exit 1; }

# trim error budget at typ, each contributor over its own mismatch samples, outside CI
BUDGET_SAMPLES := 40
BUDGET_OUT := $(BUILD)/budget
.PHONY: budget
budget:
	signoff sim benches/budget.toml ratio offset step --samples $(BUDGET_SAMPLES) -j 3 --out $(BUDGET_OUT)
	set -o pipefail; $(PYTHON) benches/budget_table.py $(BUDGET_OUT) $(BUDGET_SAMPLES) | tee $(BUDGET_OUT)/table.txt

# signed trimmed error of the whole circuit over 60 samples at typ, outside CI
SPREAD_SAMPLES := 60
SPREAD_OUT := $(BUILD)/mismatch60
.PHONY: mismatch60
mismatch60: rtl layout
	signoff sim signoff/goolna.toml top --corner typ --samples $(SPREAD_SAMPLES) -j 3 --out $(SPREAD_OUT)
	set -o pipefail; $(PYTHON) benches/trim_spread.py $(SPREAD_OUT) $(SPREAD_SAMPLES) | tee $(SPREAD_OUT)/spread.txt

# drawn core: GDS under build/layout, and its picture in doc
.PHONY: layout layout-picture
LAYOUT := $(BUILD)/layout
MAGICRC = $${PDK_ROOT:?PDK_ROOT must name the folder of the kits}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The GDS is remade only when its scripts change, so design runs side by side never see it
# half written.
layout: $(LAYOUT)/lna_core.gds

$(LAYOUT)/lna_core.gds: layout/lna_core.tcl layout/extblock.py
	mkdir -p $(LAYOUT)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null > $(LAYOUT)/magic.log 2>&1
	test -s $@
	$(PYTHON) layout/extblock.py $@ || { rm -f $@; exit 1; }

layout-picture: layout
	$(PYTHON) layout/picture.py $(LAYOUT)/lna_core.gds doc/lna_core.png

# benches and sign-off read the drawn core
top signoff: layout

# datasheet plots from a sign-off run and the power sweep
# Point PLOT_RUN, or PLOT_RF and PLOT_VALUES apart, at another run to plot it instead.
PLOT_RUN ?= $(BUILD)/signoff/goolna
PLOT_RF ?= $(PLOT_RUN)
PLOT_VALUES ?= $(PLOT_RUN)
POWER_SWEEP ?= $(BUILD)/power_sweep/sweep.txt
PLOT_DIR ?= doc
PLOTS ?= s21 s11 noise mu gain trim wake
.PHONY: plots
plots:
	$(PYTHON) -c 'import matplotlib, numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib numpy
	$(PYTHON) doc/plots.py --rf $(PLOT_RF) --values $(PLOT_VALUES) --sweep $(POWER_SWEEP) --out $(PLOT_DIR) $(PLOTS)

# gain against input power at typ on the latched code, from -40 dBm past the 1 dB point, outside CI
# The model bench runs with a 1 dB step here, which outlasts its time-out, so a copy of the
# configuration triples it.
POWER_SWEEP_OUT := $(BUILD)/power_sweep
POWER_STEP_DB := 1
.PHONY: power-sweep
power-sweep: rtl layout
	mkdir -p $(POWER_SWEEP_OUT)
	{ echo 'patience = 3'; cat signoff/goolna.toml; } > $(POWER_SWEEP_OUT)/goolna.toml
	set -o pipefail; signoff sim $(POWER_SWEEP_OUT)/goolna.toml model --corner typ --at power_step_db=$(POWER_STEP_DB) \
	  --out $(POWER_SWEEP_OUT)/run | tee $(POWER_SWEEP_OUT)/sim.log
	test $$(ls $(POWER_SWEEP_OUT)/run/spec/model/typ*/sweep.txt | wc -l) -eq 1
	cp $(POWER_SWEEP_OUT)/run/spec/model/typ*/sweep.txt $(POWER_SWEEP_OUT)/sweep.txt
	column -t $(POWER_SWEEP_OUT)/sweep.txt
	@grep -o 'p1db_dbm=[^,]*' $(POWER_SWEEP_OUT)/sim.log | sed 's/p1db_dbm=/fitted input 1 dB compression point, dBm: /'

# the search: its testbench and reset test, and the stock flow on it, once each
.PHONY: logic flow
logic:
	signoff sim signoff/goolna.toml logic --out $(BUILD)/logic/run

flow:
	signoff sim signoff/goolna.toml flow --out $(BUILD)/flow/signoff

# off states and standby once, as sign-off runs them
.PHONY: states wake
states: rtl layout
	signoff sim signoff/goolna.toml states --corner fast_cold,slow_hot --samples 0 -j 2 --out $(BUILD)/states/run

wake: rtl layout
	signoff sim signoff/goolna.toml wake --samples 0 -j 4 --out $(BUILD)/wake/run

# core, rf and top on the RC extraction of the drawn core at every corner, outside CI
# Each configuration is copied with parasitics = "rc" after every layout key, so every drawn cell
# is extracted with its wire resistance. The RC netlist has three times the nodes, and top at
# slow_cold can outlast its time-out, so the copies triple every time-out.
RC := $(BUILD)/rc
RC_BENCHES := core rf top
RC_SAMPLES ?= 20
.PHONY: rc rc-spread rc-configs
rc-configs:
	mkdir -p $(RC)
	for config in $(CONFIGS); do \
	  { grep -q '^patience' $$config || echo 'patience = 3'; sed '/^layout = /a parasitics = "rc"' $$config; } > $(RC)/$$(basename $$config) || exit 1; \
	  grep -q '^parasitics = "rc"' $(RC)/$$(basename $$config) || { echo "no drawn cell in $$config"; exit 1; }; \
	done

rc: rtl layout rc-configs
	set -o pipefail; signoff sim $(RC)/goolna.toml $(RC_BENCHES) --samples 0 -j 3 --out $(RC)/run | tee $(RC)/sim.log
	@set -o pipefail; $(call figure_table,$(RC)/sim.log,$(RC_BENCHES),$(CORNERS)) | tee $(RC)/table.txt
	@test $$(grep -cE '^($(subst $(crossing_space),|,$(RC_BENCHES))) [a-z_]+: [a-z0-9_]+=' $(RC)/sim.log) -eq $$(( $(words $(RC_BENCHES)) * $(words $(CORNERS)) )) \
	  || { echo "fewer than $(words $(RC_BENCHES)) benches at $(words $(CORNERS)) corners printed figures"; exit 1; }

# signed trimmed error of the whole circuit on the RC extraction over RC_SAMPLES samples at typ
rc-spread: rtl layout rc-configs
	signoff sim $(RC)/goolna.toml top --corner typ --samples $(RC_SAMPLES) -j 3 --out $(RC)/spread
	set -o pipefail; $(PYTHON) benches/trim_spread.py $(RC)/spread $(RC_SAMPLES) | tee $(RC)/spread.txt
