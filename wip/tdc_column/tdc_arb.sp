* SR latch of two NAND gates racing rising edges on A and B
.subckt tdc_arb A B X Y VDD VSS

* X falls when A rose first and Y when B rose first. The decision holds while either input is
* high, and the pair resets when both are low.
XPA X A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ input, half the series NMOS
XPY X Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ feedback
XNA X A xa VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ twice minimum for the offset, see the TDC note
XNY xa Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair with NA
XPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirror of PA, B sees the load of A
XPX Y X VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirror of PY
XNB Y B yb VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror of NA
XNX yb X VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mirror of NY
.ends tdc_arb
