* ============================================================================
* embranger.spice  Converter top level and conversion control
* ============================================================================

* ---------------------------------------------------------------- analog core
.subckt embranger_core VDD VSS VIN VREF CLK TRACK AZ EQ STROBE_EN LADDER_ON SEL3 SEL2 SEL1 SEL0
+ BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0 DOUT

xsmp  VIN   VB    TOP   TOPD  VREF  TRACK AZ    VDD VSS sampler
xsw8   VB    BP8  BIT8  VDD VSS dacsw m=16
xsw7   VB    BP7  BIT7  VDD VSS dacsw m=8
xsw6   VB    BP6  BIT6  VDD VSS dacsw m=4
xsw5   VB    BP5  BIT5  VDD VSS dacsw m=2
xsw4   VB    BP4  BIT4  VDD VSS dacsw m=1
xsw3   VB    BP3  BIT3  VDD VSS dacsw m=1
xsw2   VB    BP2  BIT2  VDD VSS dacsw m=1
xsw1   VB    BP1  BIT1  VDD VSS dacsw m=1
xsw0   VB    BP0  BIT0  VDD VSS dacsw m=1
xcdac TOP   TOPD  BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 VSS cdac
xlad  VREF  VB    SEL3  SEL2  SEL1  SEL0  LADDER_ON VDD VSS ladder
xbias VREF  NB    VDD   VSS   bias
xcmp  TOPD  TOP   NB    AZ    EQ    STROBE_EN CLK DOUT VDD VSS comparator

* Estimated wire loads, removed when a block is drawn. The comparator is
* simulated from its extracted layout, which holds its own 57 fF on each
* input and the NB wire from the bias cell beside it, so TOP and TOPD keep
* only the route from the CDAC to the comparator's edge.
cw_top   TOP   VSS 45f
cw_topd  TOPD  VSS 45f
cw_vb    VB    VSS 50f
cw_dout  DOUT  VSS 5f
cw_bp8  BP8  VSS 5f
cw_bp7  BP7  VSS 5f
cw_bp6  BP6  VSS 5f
cw_bp5  BP5  VSS 5f
cw_bp4  BP4  VSS 5f
cw_bp3  BP3  VSS 5f
cw_bp2  BP2  VSS 5f
cw_bp1  BP1  VSS 5f
cw_bp0  BP0  VSS 5f
cw_track  TRACK  VSS 5f
cw_az  AZ  VSS 5f
cw_eq  EQ  VSS 5f
cw_strobe_en  STROBE_EN  VSS 5f
cw_ladder_on  LADDER_ON  VSS 5f
cw_sel3  SEL3  VSS 5f
cw_sel2  SEL2  VSS 5f
cw_sel1  SEL1  VSS 5f
cw_sel0  SEL0  VSS 5f
cw_bit8  BIT8  VSS 5f
cw_bit7  BIT7  VSS 5f
cw_bit6  BIT6  VSS 5f
cw_bit5  BIT5  VSS 5f
cw_bit4  BIT4  VSS 5f
cw_bit3  BIT3  VSS 5f
cw_bit2  BIT2  VSS 5f
cw_bit1  BIT1  VSS 5f
cw_bit0  BIT0  VSS 5f
.ends embranger_core

* ---------------------------------------------------------------- converter
.subckt embranger VDD VSS VIN VREF CLK RST_N EN
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID

xcore VDD VSS VIN VREF CLK TRACK AZ EQ STROBE_EN LADDER_ON SEL3 SEL2 SEL1 SEL0
+ BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0 DOUT embranger_core

* Logic levels in and out
ain   [CLK RST_N EN DOUT] [d_clk d_rst_n d_en d_dout] embranger_sense
aout  [d_track d_az d_eq d_strobe_en d_ladder_on d_sel3 d_sel2 d_sel1 d_sel0 d_bit8 d_bit7 d_bit6 d_bit5 d_bit4 d_bit3 d_bit2 d_bit1 d_bit0]
+     [TRACK AZ EQ STROBE_EN LADDER_ON SEL3 SEL2 SEL1 SEL0 BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0] embranger_drive
aword [d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_valid]
+     [D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID] embranger_drive

* Conversion control, rtl/sar_ctrl.sv in Icarus
actl  [d_clk d_rst_n d_en d_dout]
+     [d_track d_az d_eq d_strobe_en d_ladder_on d_sel3 d_sel2 d_sel1 d_sel0 d_bit8 d_bit7 d_bit6 d_bit5 d_bit4 d_bit3 d_bit2 d_bit1 d_bit0 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_valid]
+     embranger_control

.model embranger_sense   adc_bridge in_low={vdd/2} in_high={vdd/2}
+                        rise_delay=50p fall_delay=50p
.model embranger_drive   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                        t_rise=200p t_fall=200p
.model embranger_control d_cosim simulation="ivlng"
+                        sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=300p
.ends embranger
