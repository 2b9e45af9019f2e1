* TDC state sampler: TSPC flip-flop whose output stage only acts while EN is high
.subckt tdc_hsample D CK EN ENB CLRB Q QN VDD VSS

* input stage, open while CK is low
XP1 s1 D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ set-up of about 25 ps
XP2 X CK s1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair with P1
XN1 X D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ half of the series PMOS pair

* precharged stage
XP3 Y CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ precharge
XN2 Y X s2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ evaluate
XN3 s2 CK VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair with N2

* The clock may sit high through the clear and come again a lap later, so EN, not the clock,
* decides when QB can change. The clear then never fights the second stage.
XP4 qp Y VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the clock stack, the select waits on it
XP5 QB ENB qp VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ enable
XN4 QB CK s3 VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=4.28u ps=4.28u $ series stack
XN5 s3 Y s4 VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=4.28u ps=4.28u $ series stack
XN8 s4 EN VSS VSS sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=4.28u ps=4.28u $ enable
XPC QB CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clear, while EN is low

* outputs and keeper
XP6 Q QB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ drives a select gate and QN
XN6 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ output
XP9 QN Q VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ complement for the next select
XN9 QN Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ complement
XP7 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, regenerates a half-level QB
XN7 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper
.ends tdc_hsample
