PYTHON ?= python3
IVERILOG ?= iverilog
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

RTL_BUILD = build/rtl
CAL_SOURCES = rtl/foyra_cal.sv
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout test logic flow calibrate calibrate-early calibrate-vtune-ends startup-split crossed comparator-offset plots ci

all: rtl layout

rtl: $(RTL_BUILD)/foyra_cal_cosim.vvp

$(RTL_BUILD)/foyra_cal_cosim.vvp: rtl/foyra_cal_cosim.sv $(CAL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s foyra_cal_cosim -o $@ $^

# drawn qvco_core and its picture, rebuilt every time since the script reads the kit's PCells
layout:
	mkdir -p build/layout
	$(KLAYOUT) -zz -r layout/qvco_core.py -rd out=build/layout/qvco_core.gds
	$(KLAYOUT) -zz -r layout/render.py -rd gds=build/layout/qvco_core.gds -rd png=doc/qvco_core_layout.png

logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

test: rtl
	$(PYTHON) -m pytest -q tests

# whole macro at the typical corner: trim code and residual error
calibrate: rtl
	signoff sim signoff/foyra.toml calibrate --corner tt --samples 0

# earliest enable from the q-leading mode at the slow and fast corners (design review R15)
calibrate-early: rtl
	signoff sim signoff/foyra.toml calibrate_early --corner slow
	signoff sim signoff/foyra.toml calibrate_early --corner fast

# calibrate mismatch samples at the vtune ends at the fast corner (second review S4), recorded
# whether or not the rows are met
VTUNE_RUN = build/signoff/calibrate-vtune-ends
VTUNE_COMMAND = signoff sim signoff/foyra.toml calibrate --corner fast --samples 4 --at vtune=0,1.2 -j 8 --out $(VTUNE_RUN)
calibrate-vtune-ends: rtl
	mkdir -p doc/records
	status=0; $(VTUNE_COMMAND) || status=$$?; \
	$(PYTHON) doc/record.py $(VTUNE_RUN) doc/records/calibrate_vtune_ends.md \
		"Calibrate at the vtune ends, fast corner, 4 mismatch samples" "$(VTUNE_COMMAND)" $$status

# start-up from an equal split of the two modes at every corner, 0 and 85 C (design review
# R6), recorded whether or not the rows are met
SPLIT_RUN = build/signoff/startup-split
SPLIT_COMMAND = signoff sim benches/startup_split.toml startup_split -j 6 --out $(SPLIT_RUN)
startup-split:
	mkdir -p doc/records
	status=0; $(SPLIT_COMMAND) || status=$$?; \
	$(PYTHON) doc/record.py $(SPLIT_RUN) doc/records/startup_split.md \
		"Start-up from an equal split, every corner" "$(SPLIT_COMMAND)" $$status

# each block's shortest bench once at the crossed corners, outside CI, recorded whether or not
# the rows are met; the temperature is pinned to the corner's own. A part of the benches can
# be run as a set of its own, for example
# make crossed CROSSED_SET=chain CROSSED_BENCHES="detector strongarm cmfb" CROSSED_JOBS=1
CROSSED = slow_hot:85 fast_hot_low:85 fast_cold:0 slow_fast_passives:0 fast_slow_passives:85
CROSSED_BENCHES = startup trim detector strongarm cmfb
CROSSED_SET = all
CROSSED_JOBS = 8
crossed: rtl
	mkdir -p doc/records
	status=0; \
	for entry in $(CROSSED); do \
		corner=$${entry%%:*}; temp=$${entry##*:}; \
		folder=build/signoff/crossed-$(CROSSED_SET)-$$corner; \
		command="signoff sim benches/crossed_corners.toml $(CROSSED_BENCHES) --corner $$corner --at temp=$$temp -j $(CROSSED_JOBS) --out $$folder"; \
		run=0; $$command || run=$$?; [ $$run = 0 ] || status=1; \
		$(PYTHON) doc/record.py $$folder doc/records/crossed_$(CROSSED_SET)_$$corner.md \
			"Crossed corner $$corner, $(CROSSED_SET) benches" "$$command" $$run || status=1; \
	done; \
	exit $$status

# plot and results table from the last whole run (signoff run signoff/foyra.toml)
plots:
	$(PYTHON) doc/plot_calibration.py build/signoff/foyra/spec/calibrate/tt doc/calibration_tt.png
	$(PYTHON) doc/results_table.py build/signoff/foyra

# every configuration is run, side by side so that the core's checks fill the cores the macro
# leaves idle, and the logs and the pending list are printed last
ci: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/ci; rm -f build/ci/*; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		(signoff run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/ci/$$name.log; \
		[ "$$(cat build/ci/$$name.status 2>/dev/null)" = 0 ] || { echo "$$config: signoff run failed"; status=1; }; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
