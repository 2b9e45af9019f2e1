* DCO: core, coarse and fine banks, temperature varactor and the bank bit drivers
.subckt dco TP TN C0 C1 C2 C3 C4 C5 F0 F1 F2 F3 F4 F5 F6 F7 PTAT EN VDD VSS

* tank
XCORE VDD VSS TP TN en_d dco_core
XCOARSE TP TN c0_d c1_d c2_d c3_d c4_d c5_d VDD VSS dco_coarse
XFINE TP TN f0_d f1_d f2_d f3_d f4_d f5_d f6_d f7_d VDD VSS dco_fine
XTC TP TN PTAT VDD VSS dco_tc

* tank wiring
CWP TP VSS 30f  $ estimated 150 um of tank bus at 0.2 fF/um, until the DCO is drawn
CWN TN VSS 30f  $ as CWP

* bit drivers
XDC0 c0_d C0 VDD VSS sg13g2_buf_1  $ static, any drive will do
XDC1 c1_d C1 VDD VSS sg13g2_buf_1
XDC2 c2_d C2 VDD VSS sg13g2_buf_1
XDC3 c3_d C3 VDD VSS sg13g2_buf_1
XDC4 c4_d C4 VDD VSS sg13g2_buf_2  $ 16 units of switch gate
XDC5 c5_d C5 VDD VSS sg13g2_buf_2  $ 32 units of switch gate
XDF0 f0_d F0 VDD VSS sg13g2_buf_1  $ drives one minimum inverter
XDF1 f1_d F1 VDD VSS sg13g2_buf_1
XDF2 f2_d F2 VDD VSS sg13g2_buf_1
XDF3 f3_d F3 VDD VSS sg13g2_buf_1
XDF4 f4_d F4 VDD VSS sg13g2_buf_1
XDF5 f5_d F5 VDD VSS sg13g2_buf_1
XDF6 f6_d F6 VDD VSS sg13g2_buf_1
XDF7 f7_d F7 VDD VSS sg13g2_buf_1
XDEN en_d EN VDD VSS sg13g2_buf_2  $ 240 um enable gate, start-up is not timed
.ends dco
