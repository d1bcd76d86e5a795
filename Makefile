PYTHON ?= python3
CONFIG := signoff/baud_coupler.toml
CORNER ?= tt

.PHONY: help setup test unit signoff lane model pulse offset serial duty deskew demux logic channel tables plots clean

help:
	@echo "make setup    install the Python packages into .venv"
	@echo "make lane     the transistor lane at CORNER (default tt), with its figures"
	@echo "make model    the link model's figures at CORNER, trained by the logic"
	@echo "make pulse    the pulse bench at CORNER (also offset, serial, duty, deskew, demux)"
	@echo "make logic    the logic's cocotb bench on the model"
	@echo "make margins  deskew and offset margin scans of the transistor lane at tt and ss_hot, wire scale 1 and 2 (JOBS=N)"
	@echo "make test     unit tests, then signoff run on the whole configuration"
	@echo "make channel  regenerate channel/trace.sp and its loss plot"
	@echo "make tables   regenerate the gm/ID and delay tables in tools/tables"
	@echo "make wires    every bench and corner at wire_scale 2, then doc/wire_loads.csv and doc/wire_margins.rst (WIRE_BENCHES, WIRE_CORNERS, WIRE_BASE)"

setup:
	bash tools/setup.sh

lane model:
	bash tools/run_bench.sh $@ $(CORNER)

pulse offset serial deskew demux duty:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic

# Runs the lane and deskew benches first where their run folders are missing.
.PHONY: margins
margins:
	$(PYTHON) tools/margin_scan.py scan --prepare --jobs $(or $(JOBS),1)
	$(PYTHON) tools/margin_scan.py report

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: unit signoff

channel:
	$(PYTHON) channel/ladder.py
	$(PYTHON) channel/ladder.py --plot

tables:
	$(PYTHON) tools/sizing.py

# DOUBLED WIRE LOADS
# Outside CI. WIRE_BASE=sim runs the same benches at wire_scale 1 as well, in place of the
# results of the last whole signoff run. WIRE_GAPS takes the --not-run and --failed entries
# that name, with the reason, each run left out or ended without its figures.
WIRE_BENCHES ?= lane model pulse offset duty deskew serial demux logic
WIRE_CORNERS ?= tt ss_hot ss_cold ff_hot ff_cold
WIRE_BASE ?= build/signoff/baud_coupler/spec
WIRE_GAPS ?=
WIRE_TABLE ?= doc/wire_loads.csv
WIRE_FIRST = $(if $(filter sim,$(WIRE_BASE)),build/wires/wire_scale_1,$(WIRE_BASE))

.PHONY: wires
wires:
ifeq ($(WIRE_BASE),sim)
	$(PYTHON) tools/wire_loads.py sweep --wire-scale 1 --benches "$(WIRE_BENCHES)" --corners "$(WIRE_CORNERS)"
endif
	$(PYTHON) tools/wire_loads.py sweep --wire-scale 2 --benches "$(WIRE_BENCHES)" --corners "$(WIRE_CORNERS)"
	$(PYTHON) tools/wire_loads.py write --base $(WIRE_FIRST) --doubled build/wires/wire_scale_2 \
		--benches "$(WIRE_BENCHES)" --corners "$(WIRE_CORNERS)" $(WIRE_GAPS) --out $(WIRE_TABLE)
	$(PYTHON) tools/wire_loads.py margins --table $(WIRE_TABLE)

clean:
	rm -rf build
