* TSPC flip-flop on CK rising, Q = not D, cleared low by CLR
.subckt tdc_sample D CK CLR Q VDD VSS

* input latch, open while CK is low
XP1 s1 D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ set-up of about 25 ps
XP2 X CK s1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair with P1
XN1 X D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ half of the series PMOS pair

* precharged stage
XP3 Y CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ precharge, off the timing path
XN2 Y X s2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ clock to Q within about 70 ps
XN3 s2 CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair with N2

* output stage, Q floats while CK is low
XP4 Q Y VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ Q also drives a domino leg
XN4 Q CK s3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series pair, Q falls within 60 ps
XN5 s3 Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series pair with N4
XN6 Q CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clear only while the clocks are held low
.ends tdc_sample
