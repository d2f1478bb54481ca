# Bhapre: the first stage of a 10-bit, 20 MS/s pipeline ADC in SKY130.
#   make        the residue bench at typical: residue error and supply power
#   make test   pytest, the logic bench, the whole sign-off run, then signoff/pending and the
#               time of each bench
# `signoff` decides: only its last line SIGNOFF PASS is signed off.

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/bhapre.toml

.PHONY: all residue logic cases test pytest signoff pending times clean

all: residue

build/seq.vvp: logic/seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/seq_tb.vvp: logic/seq.sv tests/logic/seq_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# the inputs of the residue and technique benches (committed; this remakes them)
cases:
	$(PYTHON) scripts/make_cases.py

residue: build/seq.vvp
	$(SIGNOFF) sim $(CONFIG) residue --corner tt | grep -E "err_mv|power_mw|not measured|rror"

logic: build/seq_tb.vvp
	vvp -n build/seq_tb.vvp | tail -n 3

pytest:
	$(PYTHON) -m pytest -q tests/python

signoff: build/seq.vvp build/seq_tb.vvp
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

times:
	@$(PYTHON) scripts/bench_times.py build/signoff/bhapre

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory times || status=1; \
	exit $$status

clean:
	rm -rf build
