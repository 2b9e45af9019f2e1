* Three-bit ripple lap counter of kit flip-flops
.subckt tdc_count CK RSTB Q0 Q1 Q2 VDD VSS
XF0 Q0 N0 CK N0 RSTB VDD VSS sg13g2_dfrbp_1
XF1 Q1 N1 N0 N1 RSTB VDD VSS sg13g2_dfrbp_1
XF2 Q2 N2 N1 N2 RSTB VDD VSS sg13g2_dfrbp_1
.ends tdc_count
