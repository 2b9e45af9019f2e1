* Set-once dynamic flag, set while CK, WIN and EN are all high, cleared by CLRB low
.subckt tdc_flag CK WIN EN CLRB Q QB VDD VSS
XPP QB CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ precharge, CK is held low meanwhile
XPK QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, QB floats for up to 3 ns
* EN on top, so QB shares no charge with the stack while the flag before is clear
XN3 QB EN n2 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ sets within about 60 ps
XN2 n2 WIN n1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ a ring node, kept light
XN1 n1 CK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as N3
XPQ Q QB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the next flag and a gate
XNQ Q QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ half of PQ
.ends tdc_flag
