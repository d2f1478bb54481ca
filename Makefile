# Bhapre: the first stage of a 10-bit, 20 MS/s pipeline ADC in SKY130.
#   make        the residue bench at typical: residue error and supply power
#   make test   pytest, the logic bench, the whole sign-off run, then signoff/pending and the
#               time of each bench
# `signoff` decides: only its last line SIGNOFF PASS is signed off.

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/bhapre.toml

.PHONY: all residue logic cases test pytest signoff pending times crossings layout clean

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

signoff: build/seq.vvp build/seq_tb.vvp build/layout/mdac1_core.gds
	@status=0; \
	$(SIGNOFF) run signoff/mdac1_core.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

# each block's shortest bench at the crossings of benches/crossings.toml (outside CI, about
# 15 minutes on 8 cores); the table goes to build/crossings/spec/table.md
CROSSINGS := ss_cold_lowrc,ff_hot_lowvdd,ff_hot_highrc,ff_cold
crossings: build/seq.vvp
	$(SIGNOFF) sim benches/crossings.toml switch comparator offset loop loop_sum ota_sum noise startup \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings

# the MDAC1 core's GDS from its Magic script (about 5 s): build/layout/mdac1_core.gds, which
# signoff/mdac1_core.toml checks and the residue benches simulate extracted
# Magic exits 0 on a script error, so the old GDS goes first and a missing one stops make.
layout: build/layout/mdac1_core.gds

build/layout/mdac1_core.gds: layout/mdac1_core.tcl
	@mkdir -p build/layout
	@rm -f build/layout/mdac1_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/mdac1_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/mdac1_core.gds

times:
	@$(PYTHON) scripts/bench_times.py build/signoff/bhapre

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory times || status=1; \
	exit $$status

clean:
	rm -rf build
