PYTHON ?= python3
IVERILOG ?= iverilog

RTL_BUILD = build/rtl
CAL_SOURCES = rtl/foyra_cal.sv

.PHONY: all rtl test logic flow

all: rtl

rtl: $(RTL_BUILD)/foyra_cal_cosim.vvp

$(RTL_BUILD)/foyra_cal_cosim.vvp: rtl/foyra_cal_cosim.sv $(CAL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s foyra_cal_cosim -o $@ $^

logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

test: rtl
	$(PYTHON) -m pytest -q tests
