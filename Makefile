# ============================================================================
# Makefile  Build, convert and check the converter
# ============================================================================

CELLS     := sampler dacsw cdac ladder bias comparator
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

.PHONY: all build netlist

all: build

build: netlist

# ---------------------------------------------------------------- netlists
# xschem comments out the top cell's .subckt lines; they are restored so
# that plain ngspice decks can instantiate the cell.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' \
	  build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice
