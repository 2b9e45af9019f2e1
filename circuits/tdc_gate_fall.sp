* Sampler clock for a falling H node, CK = not E and SN and ARM, one stage from the ring
.subckt tdc_gate_fall E SN ARM CK VDD VSS
XPG gb SN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ drives the 4 um pull-up, SN is the fast input
XPH gb ARM VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as PG
XNG gb SN ng VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair
XNH ng ARM VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair with NG
XP1 pc gb VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ series pull-up of the NOR, sized for 20 fF
XP2 CK E pc VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ series pair with P1, clock rise in about 50 ps
XN1 CK E VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ clock fall, not timed
XN2 CK gb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ holds CK low when blocked
.ends tdc_gate_fall
