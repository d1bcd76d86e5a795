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

clean:
	rm -rf build
