# ============================================================================
# Makefile  Build, convert and check the converter
# ============================================================================

CELLS     := sampler dacsw cdac ladder bias comparator
PDK       := $(PDK_ROOT)/sky130A
XSCHEMRC  := $(PDK)/libs.tech/xschem/xschemrc
HD_SPICE  := $(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_TYP    := $(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON    ?= python3
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

NETLISTS  := $(CELLS:%=build/netlist/%.spice)
RTL       := rtl/sar_ctrl.sv
COSIM     := build/rtl/sar_ctrl.vvp
GATES     := build/synth/sar_ctrl.spice

.PHONY: all build netlist rtl synth layout convert crossings psr-sweep test logic check signoff pending clean

all: build

build: netlist rtl synth layout

# ---------------------------------------------------------------- netlists
# xschem comments out the top cell's .subckt lines; they are restored so
# that plain ngspice decks can instantiate the cell.
netlist: $(NETLISTS)
	$(PYTHON) tools/check_net_names.py $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.raw.spice $<
	@test -s build/netlist/$*.raw.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' \
	  build/netlist/$*.raw.spice > $@
	@rm -f build/netlist/$*.raw.spice

# ---------------------------------------------------------------- layout
# The comparator is drawn by its Magic script on every build (a few
# seconds), and the script empties build/layout first.
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK)/libs.tech/magic/sky130A.magicrc \
	  layout/comparator.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/comparator.gds

# ---------------------------------------------------------------- logic
rtl: $(COSIM)

$(COSIM): rtl/sar_ctrl_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

synth: $(GATES)

build/synth/sar_ctrl.json: flow/synth.ys $(RTL)
	@mkdir -p $(@D)
	cp $(HD_TYP) build/synth/typical.lib
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log flow/synth.ys

$(GATES): build/synth/sar_ctrl.json tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< $(HD_SPICE) $@ --top sar_ctrl

# ---------------------------------------------------------------- main job
# A handful of DC inputs on transistors at the typical corner
convert: build
	signoff sim signoff/embranger.toml demo --corner tt --out build/demo
	@grep -h "^conversion" build/demo/spec/demo/*/post.log

# ---------------------------------------------------------------- sweeps outside CI
# Block testbenches at the corner crossings; doc/crossings.rst records them
crossings: build
	signoff sim signoff/sweeps/crossings.toml cell_comparator cell_sampler cell_ladder \
	  --out build/crossings

# Supply rejection over eight ripple phases; doc/psr_phase.rst records it
PHASES := 20n,39n,58n,64n,77n,96n,115n,153n
psr-sweep: build
	signoff sim signoff/embranger.toml psr --corner tt,ss_cold --schematic \
	  --at tphase=$(PHASES) --out build/psr_sweep

# ---------------------------------------------------------------- checks
test:
	$(PYTHON) -m pytest -q tests

logic: $(RTL) tests/logic/sar_ctrl_tb.sv
	bash tests/logic/run.sh

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: build test logic pending signoff

clean:
	rm -rf build
