* Domino OR of the flags on the diagonal picked by the sampled L state, with a timeout leg
.subckt tdc_stop F00 F01 F02 F03 F04 F05 F10 F11 F12 F13 F14 F15 F20 F21 F22 F23 F24 F25 F30 F31 F32 F33 F34 F35 F40 F41 F42 F43 F44 F45 F50 F51 F52 F53 F54 F55 S1 S2 S3 TOUT CLRB SN STOP RUN VDD VSS

* state complements
XPI1 S1B S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, minimum
XNI1 S1B S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
XPI2 S2B S2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, minimum
XNI2 S2B S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
XPI3 S3B S3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, minimum
XNI3 S3B S3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum

* One-hot diagonal select, a NOR of two Johnson bits. It settles within a few H events
* of the L state sample, long before the first flag of the diagonal can rise.
* diagonal 0, L state 001
XPS0a ps0 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XPS0b SEL0 S2 ps0 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XNS0a SEL0 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum
XNS0b SEL0 S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum
* diagonal 1, L state 011
XPS1a ps1 S2B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XPS1b SEL1 S3B ps1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XNS1a SEL1 S2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum
XNS1b SEL1 S3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum
* diagonal 2, L state 010
XPS2a ps2 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XPS2b SEL2 S3 ps2 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XNS2a SEL2 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum
XNS2b SEL2 S3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum
* diagonal 3, L state 110
XPS3a ps3 S1B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XPS3b SEL3 S2B ps3 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XNS3a SEL3 S1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum
XNS3b SEL3 S2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum
* diagonal 4, L state 100
XPS4a ps4 S2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XPS4b SEL4 S3 ps4 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XNS4a SEL4 S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum
XNS4b SEL4 S3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum
* diagonal 5, L state 101
XPS5a ps5 S1B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XPS5b SEL5 S3B ps5 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static select, slow is fine
XNS5a SEL5 S1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum
XNS5b SEL5 S3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static select, minimum

* precharge and keeper
XPP SN CLRB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ SN and one selected leg in the 0.7 ns clear window
XPK SN STOP VDD VDD sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, loses to one leg

* SN blocks the falling-node clock gates directly and STOP the rising-node ones. RUN,
* one stage later, only drops the ring enables.
XPO STOP SN VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives three clock gates and RUN
XNO STOP SN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of PO
XPR RUN STOP VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ start gates only
XNR RUN STOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of PR

* Legs of two devices, the select on top, so SN sees six select drains and falls in
* about 50 ps.
* diagonal 0
XNA0 SN SEL0 g0 VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ select of a leg, wide so SN falls in about 50 ps
XPG0 g0 CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ precharged, so the select shares no charge with SN
XNF00 g0 F00 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF11 g0 F11 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF22 g0 F22 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF33 g0 F33 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF44 g0 F44 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF55 g0 F55 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
* diagonal 1
XNA1 SN SEL1 g1 VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ select of a leg, wide so SN falls in about 50 ps
XPG1 g1 CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ precharge of a leg node, minimum
XNF10 g1 F10 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF21 g1 F21 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF32 g1 F32 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF43 g1 F43 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF54 g1 F54 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF05 g1 F05 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
* diagonal 2
XNA2 SN SEL2 g2 VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ select of a leg, wide so SN falls in about 50 ps
XPG2 g2 CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ precharge of a leg node, minimum
XNF20 g2 F20 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF31 g2 F31 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF42 g2 F42 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF53 g2 F53 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF04 g2 F04 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF15 g2 F15 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
* diagonal 3
XNA3 SN SEL3 g3 VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ select of a leg, wide so SN falls in about 50 ps
XPG3 g3 CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ precharge of a leg node, minimum
XNF30 g3 F30 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF41 g3 F41 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF52 g3 F52 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF03 g3 F03 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF14 g3 F14 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF25 g3 F25 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
* diagonal 4
XNA4 SN SEL4 g4 VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ select of a leg, wide so SN falls in about 50 ps
XPG4 g4 CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ precharge of a leg node, minimum
XNF40 g4 F40 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF51 g4 F51 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF02 g4 F02 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF13 g4 F13 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF24 g4 F24 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF35 g4 F35 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
* diagonal 5
XNA5 SN SEL5 g5 VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ select of a leg, wide so SN falls in about 50 ps
XPG5 g5 CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ precharge of a leg node, minimum
XNF50 g5 F50 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF01 g5 F01 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF12 g5 F12 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF23 g5 F23 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF34 g5 F34 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps
XNF45 g5 F45 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ flag of a leg, wide so SN falls in about 50 ps

* timeout
XNT SN TOUT VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ timeout leg
.ends tdc_stop
