* ============================================================================
* embranger_gates.spice  Converter with routed control on kit cells
* ============================================================================

* The analog core is the one of embranger.spice. The control is the
* routed netlist of rtl/sar_ctrl.sv from the stock OpenROAD flow, on
* sky130_fd_sc_hd cells powered from VDD, so that the supply current
* includes the logic, its clock tree and its buffers.
.subckt embranger_gates VDD VSS VIN VREF CLK RST_N EN
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID

xcore VDD VSS VIN VREF CLK TRACK AZ EQ STROBE_EN LADDER_ON SEL3 SEL2 SEL1 SEL0
+ BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0 DOUT embranger_core

xctl  CLK RST_N EN DOUT TRACK AZ EQ STROBE_EN LADDER_ON SEL3 SEL2 SEL1 SEL0
+ BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID VDD VSS sar_ctrl_gates
.ends embranger_gates
