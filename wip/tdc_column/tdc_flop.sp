* TSPC flip-flop on CK rising with a static output, Q = D, cleared low while CLRB is low
.subckt tdc_flop D CK CLRB Q VDD VSS

* input stage, open while CK is low
XP1 s1 D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ set-up of about 25 ps
XP2 X CK s1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair with P1
XN1 X D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ half of the series PMOS pair

* precharged stage
XP3 Y CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ precharge, off the timing path
XN2 Y X s2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ clock to Q within about 60 ps
XN3 s2 CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair with N2

* second stage, QB floats while CK is low and the keeper holds it
XP4 QB Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ overrides the keeper
XN4 QB CK s3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series pair, overrides the keeper
XN5 s3 Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ series pair with N4

* The clear acts only while CK is low, when the second stage is off, so it never fights it.
XPC QB CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clear

* output and keeper
XP6 Q QB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ output, drives kit gate inputs
XN6 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ output
XP7 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, regenerates a half-level QB
XN7 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
.ends tdc_flop
