# ============================================================================
# Makefile  Build, convert and check the converter
# ============================================================================

CELLS     := sampler dacsw cdac ladder bias comparator
PDK       := $(PDK_ROOT)/sky130A
XSCHEMRC  := $(PDK)/libs.tech/xschem/xschemrc
HD_SPICE  := $(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_TYP    := $(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
VENV      := build/venv
PYTHON    := $(VENV)/bin/python3
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

NETLISTS  := $(CELLS:%=build/netlist/%.spice)
RTL       := rtl/sar_ctrl.sv
COSIM     := build/rtl/sar_ctrl.vvp
SEARCH    := build/rtl/offset_search.vvp

# Every recipe, and every testbench script that signoff starts, finds the
# project's Python environment first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build venv netlist rtl flow flow-figures layout convert crossings psr-sweep test logic check signoff \
        $(CONFIGS:signoff/%.toml=signoff-%) pending clean

all: build

build: venv netlist rtl flow layout

# ---------------------------------------------------------------- python
venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest numpy

# ---------------------------------------------------------------- netlists
# xschem comments out the top cell's .subckt lines; they are restored so
# that plain ngspice decks can instantiate the cell.
# The cells are netlisted one at a time, because xschem instances started
# together contend for one TCP port.
.NOTPARALLEL: netlist

netlist: $(NETLISTS) | venv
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
# The control and the offset testbench's trip search, each compiled once
# for the d_cosim models that load them; a failed compile stops the build.
rtl: $(COSIM) $(SEARCH)

$(COSIM): rtl/sar_ctrl_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(SEARCH): benches/offset_search.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------- flow
# The stock OpenROAD flow places and routes the control in a few minutes,
# and its final netlist becomes the control of the power bench. The flow's
# own make must not inherit this one's job server, since its steps are
# written to run in order.
FLOW_RESULTS := build/flow/orfs/results/sky130hd/sar_ctrl/base
ROUTED       := build/flow/sar_ctrl.spice
ROUTED_PORTS := clk rst_n en dout track az eq strobe_en ladder_on sel bit_on d valid

flow: $(ROUTED)

$(FLOW_RESULTS)/6_final.v: $(RTL) flow/config.mk flow/sar_ctrl.sdc flow/run.sh \
                           flow/corner_sta.tcl flow/routing.tcl
	@mkdir -p build/flow
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u SIGNOFF_DIR bash flow/run.sh > build/flow/run.log || { cat build/flow/run.log; exit 1; }
	@grep -E "^(violations|setup_slack|hold_slack)" build/flow/run.log

build/flow/sar_ctrl.json: $(FLOW_RESULTS)/6_final.v
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(HD_TYP); read_verilog $<; \
	  hierarchy -check -top sar_ctrl; write_json $@"

$(ROUTED): build/flow/sar_ctrl.json tools/gates_to_spice.py | venv
	$(PYTHON) tools/gates_to_spice.py $< $(HD_SPICE) $@ --top sar_ctrl --ports $(ROUTED_PORTS)

# The sign-off's flow bench prints the figures of this same flow run, the
# one whose netlist the power bench simulates; make repeats the run first
# whenever a source of the flow has changed.
FLOW_FIGURES := signal_nets|drc_markers|antenna_nets|unrouted_nets|violations|setup_slack|hold_slack

flow-figures: flow
	@grep -E "^($(FLOW_FIGURES))" build/flow/run.log

# ---------------------------------------------------------------- main job
# A handful of DC inputs on transistors at the typical corner
convert: build
	signoff sim signoff/sweeps/demo.toml demo --corner tt --out build/demo
	@grep -h "^conversion" build/demo/spec/demo/*/post.log

# ---------------------------------------------------------------- sweeps outside CI
# Block testbenches at the corner crossings; doc/crossings.rst records them
crossings: build
	signoff sim signoff/sweeps/crossings.toml cell_comparator cell_sampler cell_ladder \
	  --out build/crossings
	signoff sim signoff/sweeps/crossings.toml noise --at temp=85 --out build/crossings_noise

# Supply rejection over eight ripple phases; doc/psr_phase.rst records it
PHASES := 20n,39n,58n,64n,77n,96n,115n,153n
psr-sweep: build
	signoff sim signoff/embranger.toml psr --corner tt,ss_cold --schematic \
	  --at tphase=$(PHASES) --out build/psr_sweep

# ---------------------------------------------------------------- checks
test: venv
	$(PYTHON) -m pytest -q tests

logic: $(RTL) tests/logic/sar_ctrl_tb.sv
	bash tests/logic/run.sh
	bash tests/logic/model.sh

# The configurations run side by side, each into its own log, and the logs
# are printed in turn once every run has ended.
signoff: build
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# One target a configuration. The drawn cells' configurations need only
# the netlists and the layout; every other one needs the whole build, the
# routed control included.
DRAWN     := comparator
LATE      := $(filter-out $(DRAWN),$(CONFIGS:signoff/%.toml=%))

$(DRAWN:%=signoff-%): signoff-%: netlist layout
	signoff run signoff/$*.toml

$(LATE:%=signoff-%): signoff-%: build
	signoff run signoff/$*.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The netlists, the logic and the layout come first. The flow then places
# and routes the control, mostly on one core, while the tests, the logic
# benches and the drawn cells' sign-off run beside it; each prints its
# output once it ends. The other configurations follow on every core.
check:
	$(MAKE) venv
	$(MAKE) -j4 netlist rtl layout
	$(MAKE) -j4 --output-sync=target flow test logic $(DRAWN:%=signoff-%)
	$(MAKE) pending $(LATE:%=signoff-%)

clean:
	rm -rf build
