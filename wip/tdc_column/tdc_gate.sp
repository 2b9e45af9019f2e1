* TDC clock gate: AND of an H tap and a static enable, fast enough to sample within the H event
.subckt tdc_gate TAP EN CK VDD VSS wp=1.6u wn=0.8u

* TAP sits next to the output on both sides, so its edge sees the smallest delay
XP1 ckb TAP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ parallel pull-up
XP2 ckb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ parallel pull-up
XN1 ckb TAP n1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair, about 15 ps at tt
XN2 n1 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair
XP3 CK ckb VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u} $ 1.6 um for two flop clocks
XN3 CK ckb VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u} $ half the PMOS
.ends tdc_gate
