SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PYTHON ?= python3
CELLS_HD = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB = $(CELLS_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS = $(CELLS_HD)/spice/sky130_fd_sc_hd.spice

.PHONY: all netlist layout layout_png sim crossings slew50 curves deglitch_width model records record_dcd record_spread \
	test signoff pending check clean tools

all: netlist

tools:
	@test -n "$${PDK_ROOT:-}" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "make: no sky130A kit under $(PDK_ROOT)" >&2; exit 1; }
	@for tool in yosys ngspice magic netgen klayout signoff $(PYTHON); do \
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

# drawn core, from the kit's device generators
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/hsls_core.gds

build/layout/hsls_core.gds: layout/hsls_core.tcl | tools
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hsls_core.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { tail -5 build/layout/magic.log >&2; exit 1; }
	test -s $@

layout_png: doc/hsls_core_layout.png

doc/hsls_core_layout.png: build/layout/hsls_core.gds scripts/layout_png.py
	$${PYTHON_EXE:-$(PYTHON)} scripts/layout_png.py $< $@ --layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# whole circuit at typical, its main figures printed as a table
SIM_TITLE = hsls at tt: VDDL 1.8 V, VH 5.0 V, 27 C, VSSH 0 V, 1 pF

sim: netlist layout
	rm -rf build/sim
	mkdir -p build/sim
	signoff sim signoff/hsls.toml delay static --corner tt --at temp=27 --at vssh=0 -j 2 --out build/sim/fixed \
	  >build/sim/fixed.log 2>&1 & fixed=$$!; \
	signoff sim signoff/hsls.toml energy function --corner tt -j 2 --out build/sim/moving >build/sim/moving.log 2>&1 \
	  || status=$$?; wait $$fixed || status=$$?; \
	test -z "$${status:-}" || { tail -5 build/sim/*.log >&2; exit 1; }
	$(PYTHON) scripts/sim_table.py build/sim/fixed build/sim/moving --title "$(SIM_TITLE)"

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS = ss_hot,ff_cold,ff_hot_low,tt_rc_high,tt_rc_low

crossings: netlist layout
	signoff sim benches/crossings.toml pulse wilson delay stress --corner $(CROSSINGS) --samples 0 --out build/crossings

# slew at 50 V/ns outside CI, once at three corners and in 30 mismatch seeds at tt
slew50: netlist layout
	rm -rf build/slew50
	signoff sim signoff/hsls.toml slew --corner tt,ss_cold,ff_hot --samples 0 --at rate=50 -j 2 --out build/slew50/corners
	signoff sim signoff/hsls.toml slew --corner tt --samples 30 --at rate=50 -j 2 --out build/slew50/mismatch

# datasheet delay curves, each corner with its own temperature from signoff/hsls.limits.toml, outside CI
CURVE_CORNERS = tt:27 ss_cold:-40 ff_hot:125
CURVE_NAMES = $(foreach point,$(CURVE_CORNERS),$(firstword $(subst :, ,$(point))))
CURVE_VSSH = 0,1.25,2.5,3.75,5
CURVE_TEMPS = -40,27,125
CURVE_LOADS = 0.25p,0.5p,1p,2p,4p

curves: netlist layout
	corners=$$(echo $(CURVE_NAMES) | tr ' ' ,); \
	signoff sim signoff/hsls.toml delay --corner $$corners --at vssh=$(CURVE_VSSH) --at temp=$(CURVE_TEMPS) \
	  --out build/curves/vssh_temp -j 3
	for point in $(CURVE_CORNERS); do \
	  signoff sim signoff/hsls.toml delay --corner $${point%%:*} --at temp=$${point#*:} --at vssh=0 \
	    --at cload=$(CURVE_LOADS) --out build/curves/load_$${point%%:*} -j 3; done
	$(PYTHON) scripts/delay_curves.py --limits signoff/hsls.limits.toml --corners $$(echo $(CURVE_NAMES) | tr ' ' ,) \
	  --vssh=$(CURVE_VSSH) --temps=$(CURVE_TEMPS) --loads=$(CURVE_LOADS) \
	  --vssh-temp build/curves/vssh_temp/spec/values.csv \
	  --load $(foreach name,$(CURVE_NAMES),build/curves/load_$(name)/spec/values.csv) \
	  --vssh-temp-png doc/delay_vs_vssh_temp.png --load-png doc/delay_vs_load.png --csv build/curves/delay_curves.csv

# OUT pulse width against IN pulse width with DGL low and high, at tt and ss_cold at their own
# temperatures, outside CI
WIDTH_POINTS = tt:27 ss_cold:-40

deglitch_width: netlist layout
	rm -rf build/deglitch_width
	for point in $(WIDTH_POINTS); do \
	  signoff sim benches/deglitch_width.toml deglitch_width --corner $${point%%:*} --at temp=$${point#*:} \
	    --at vssh=0 --at dgl=0,1 -j 2 --out build/deglitch_width/$${point%%:*}; done
	$(PYTHON) scripts/deglitch_width.py --limits signoff/hsls.limits.toml --png doc/deglitch_width.png \
	  $(foreach point,$(WIDTH_POINTS),build/deglitch_width/$(firstword $(subst :, ,$(point)))/spec/deglitch_width)

# the model at the three corners, and its long records, outside CI
MODEL_RUNS = build/records/model/spec/model

model: netlist layout
	rm -rf build/records/model
	signoff sim signoff/hsls.toml model --corner tt,ss_cold,ff_hot --out build/records/model -j 3

records: record_dcd record_spread

record_dcd: model
	$(PYTHON) model/records.py dcd $(MODEL_RUNS)/tt/model.json $(MODEL_RUNS)/ss_cold/model.json \
	  $(MODEL_RUNS)/ff_hot/model.json --csv build/records/dcd.csv

record_spread: model
	rm -rf build/records/stages
	signoff sim benches/records.toml model_stages --corner tt --samples 30 --out build/records/stages -j 4
	$(PYTHON) model/records.py spread $(MODEL_RUNS)/tt/model.json build/records/stages/spec/model_stages \
	  --json build/records/spread.json

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/hsls_core.toml
	signoff run signoff/hsls.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the pending list is printed whatever the verdict
check: netlist layout test
	status=0; signoff run signoff/hsls_core.toml || status=$$?; \
	signoff run signoff/hsls.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

# sequencer logic and flow, the scripts of their benches
.PHONY: seq_tb seq_reset flow

seq_tb:
	bash scripts/seq_tb.sh

seq_reset:
	bash scripts/seq_reset.sh

flow:
	bash scripts/seq_flow.sh
