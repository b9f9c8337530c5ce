* ============================================================================
* cells.sp  Leaf cell netlists and the converter top level
* ============================================================================

.include ../../build/netlist/sampler.spice
.include ../../build/netlist/dacsw.spice
.include ../../build/netlist/cdac.spice
.include ../../build/netlist/ladder.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/comparator.spice
.include ../../spice/embranger.spice
