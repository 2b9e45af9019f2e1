* TDC column: the arbiter of the selected diagonal, read twice by a two-flop shift register
.subckt tdc_column W0 W1 W2 W3 W4 W5 S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 CK CLRB LAP0 LAP1 VDD VSS

* One select is high once the L state is held, so node M follows one arbiter. Before that
* every gate is off and the early clocks shift in whatever M holds, which the two last clocks
* push out again.
XN0 M S0 W0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate, static source
XP0 M SB0 W0 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate
XN1 M S1 W1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate
XP1 M SB1 W1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate
XN2 M S2 W2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate
XP2 M SB2 W2 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate
XN3 M S3 W3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate
XP3 M SB3 W3 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate
XN4 M S4 W4 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate
XP4 M SB4 W4 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate
XN5 M S5 W5 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate
XP5 M SB5 W5 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pass gate

* shift register, LAP1 the last race read and LAP0 the one a lap before
XFA M CK CLRB LAP1 VDD VSS tdc_flop
XFB LAP1 CK CLRB LAP0 VDD VSS tdc_flop
.ends tdc_column
