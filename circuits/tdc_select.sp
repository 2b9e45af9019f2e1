* L phase sample at the first H event, diagonal select and DONE, kit cells
.subckt tdc_select ENH LB1 LB2 LB3 CLRB F00 F01 F02 F03 F04 F05 F10 F11 F12 F13 F14 F15 F20 F21 F22 F23 F24 F25 F30 F31 F32 F33 F34 F35 F40 F41 F42 F43 F44 F45 F50 F51 F52 F53 F54 F55 DONE DA DB CS1 CS2 CS3 VDD VSS

* One sample of L's complements per conversion. The clock comes 340 ps after ENH, about 100 ps
* after H's first event at tt, but L's complement inverter and the set-up time move the sample to
* just ahead of that event, so the diagonal chosen starts with L ahead.
XSCK SCLK ENH VDD VSS sg13g2_dlygate4sd3_1
XFIRST FIRST FIRSTN SCLK VDD CLRB VDD VSS sg13g2_dfrbp_2
XS1 CS1 CS1N SCLK LB1 CLRB VDD VSS sg13g2_dfrbp_1
XS2 CS2 CS2N SCLK LB2 CLRB VDD VSS sg13g2_dfrbp_1
XS3 CS3 CS3N SCLK LB3 CLRB VDD VSS sg13g2_dfrbp_1

* last L event before the sample, one-hot (CS holds the complement of the L nodes)
XSEL0 SEL0 FIRST CS1 CS2 VDD VSS sg13g2_and3_1
XSEL1 SEL1 FIRST CS2N CS3N VDD VSS sg13g2_and3_1
XSEL2 SEL2 FIRST CS1 CS3 VDD VSS sg13g2_and3_1
XSEL3 SEL3 FIRST CS1N CS2N VDD VSS sg13g2_and3_1
XSEL4 SEL4 FIRST CS2 CS3 VDD VSS sg13g2_and3_1
XSEL5 SEL5 FIRST CS1N CS3N VDD VSS sg13g2_and3_1

* flags on the selected diagonal
XLO0 LO0 F00 F11 F22 VDD VSS sg13g2_nor3_1
XHI0 HI0 F33 F44 F55 VDD VSS sg13g2_nor3_1
XANY0 ANY0 LO0 HI0 VDD VSS sg13g2_nand2_1
XZ0 Z0 SEL0 ANY0 VDD VSS sg13g2_nand2_1
XLO1 LO1 F10 F21 F32 VDD VSS sg13g2_nor3_1
XHI1 HI1 F43 F54 F05 VDD VSS sg13g2_nor3_1
XANY1 ANY1 LO1 HI1 VDD VSS sg13g2_nand2_1
XZ1 Z1 SEL1 ANY1 VDD VSS sg13g2_nand2_1
XLO2 LO2 F20 F31 F42 VDD VSS sg13g2_nor3_1
XHI2 HI2 F53 F04 F15 VDD VSS sg13g2_nor3_1
XANY2 ANY2 LO2 HI2 VDD VSS sg13g2_nand2_1
XZ2 Z2 SEL2 ANY2 VDD VSS sg13g2_nand2_1
XLO3 LO3 F30 F41 F52 VDD VSS sg13g2_nor3_1
XHI3 HI3 F03 F14 F25 VDD VSS sg13g2_nor3_1
XANY3 ANY3 LO3 HI3 VDD VSS sg13g2_nand2_1
XZ3 Z3 SEL3 ANY3 VDD VSS sg13g2_nand2_1
XLO4 LO4 F40 F51 F02 VDD VSS sg13g2_nor3_1
XHI4 HI4 F13 F24 F35 VDD VSS sg13g2_nor3_1
XANY4 ANY4 LO4 HI4 VDD VSS sg13g2_nand2_1
XZ4 Z4 SEL4 ANY4 VDD VSS sg13g2_nand2_1
XLO5 LO5 F50 F01 F12 VDD VSS sg13g2_nor3_1
XHI5 HI5 F23 F34 F45 VDD VSS sg13g2_nor3_1
XANY5 ANY5 LO5 HI5 VDD VSS sg13g2_nand2_1
XZ5 Z5 SEL5 ANY5 VDD VSS sg13g2_nand2_1
XDA DA Z0 Z1 Z2 VDD VSS sg13g2_nand3_1
XDB DB Z3 Z4 Z5 VDD VSS sg13g2_nand3_1
XDONE DONE DA DB VDD VSS sg13g2_or2_1
.ends tdc_select
