SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PYTHON ?= python3
CELLS_HD = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB = $(CELLS_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS = $(CELLS_HD)/spice/sky130_fd_sc_hd.spice

.PHONY: all netlist sim test signoff pending check clean tools

all: netlist

tools:
	@test -n "$${PDK_ROOT:-}" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "make: no sky130A kit under $(PDK_ROOT)" >&2; exit 1; }
	@for tool in yosys ngspice signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not installed" >&2; exit 1; }; done
	@for file in $(SEQ_LIB) $(SEQ_CELLS); do \
	  test -f $$file || { echo "make: $$file is missing" >&2; exit 1; }; done

# sequencer netlist of kit cells for the whole-circuit benches
netlist: build/rtl/hsls_seq.spice

build/rtl/hsls_seq.spice: rtl/hsls_seq.sv scripts/synth_seq.tcl scripts/seq_spice.py | tools
	mkdir -p build/rtl
	rm -f build/rtl/hsls_seq.json build/rtl/hsls_seq.json.part
	SEQ_LIB=$(SEQ_LIB) TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c scripts/synth_seq.tcl
	mv build/rtl/hsls_seq.json.part build/rtl/hsls_seq.json
	$(PYTHON) scripts/seq_spice.py build/rtl/hsls_seq.json $(SEQ_CELLS) $@ clk,en,rfs,init

# whole circuit at typical, figures printed
sim: netlist
	signoff sim signoff/hsls.toml function --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/hsls.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the pending list is printed whatever the verdict
check: netlist test
	status=0; signoff run signoff/hsls.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
