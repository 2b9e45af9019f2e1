* Sampler clock for a rising H node, CK = E and not STOP and not ARMB
.subckt tdc_gate_rise E STOP ARMB CK VDD VSS

* enable, one stage from STOP so that STOP blocks the clock quickly
XPG1 pg ARMB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair of the NOR
XPG2 g STOP pg VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair with PG1
XNG1 g STOP VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ pulls g low within about 30 ps
XNG2 g ARMB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as NG1

* clock path
XN1 ckb E n1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ ring input next to the output
XN2 n1 g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ series pair with N1
XP1 ckb E VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ ckb rise is the clock fall, not timed
XP2 ckb g VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as P1
XP4 CK ckb VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ six samplers and wire, about 20 fF
XN4 CK ckb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ half of P4
.ends tdc_gate_rise
