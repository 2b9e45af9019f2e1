* Gated pseudo-differential three-stage ring of switched sections for the Vernier TDC
.subckt tdc_gro EN SEC0 SEC1 SEC2 SEC3 SEC4 T0 T1 T2 T3 T4 T5 VDD VSS wire=4f

* The A and B rings are three inverters each, held in antiphase by a cross-coupled pair per
* stage. EN low pulls A1 low and B1 high, so the ring rests at A1 A2 A3 = 0 1 0 and the six
* rising edges of a lap come in the order A1 B2 A3 B1 A2 B3, one on each tap T0 to T5.
XPEN ENB EN VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ enable inverter, drives the 4 um stack gate
XNEN ENB EN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ enable inverter

* stage 1, gated
XPA1 pa1 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gate of the A1 pull-up, twice the input so the stack costs little speed
XPIA1 A1 A3 pa1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input next to the output
XNIA1 A1 A3 na1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ input next to the output
XNA1 na1 VDD RAIL VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always on, same stack as the gated side
XPB1 pb1 VSS VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ always on, same stack as the gated side
XPIB1 B1 B3 pb1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input next to the output
XNIB1 B1 B3 nb1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ input next to the output
XNB1 nb1 EN RAIL VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ gate of the B1 pull-down
XNRA1 A1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ rest level, A1 low
XPRB1 B1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ rest level, B1 high
XNXA1 A1 B1 RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ cross-coupled pair, a third of the stage
XPXA1 A1 B1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ cross-coupled pair
XNXB1 B1 A1 RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ cross-coupled pair
XPXB1 B1 A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ cross-coupled pair

* stage 2
XPA2 pa2 VSS VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ always on, matches stage 1
XPIA2 A2 A1 pa2 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input
XNIA2 A2 A1 na2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ input
XNA2 na2 VDD RAIL VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always on
XPB2 pb2 VSS VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ always on
XPIB2 B2 B1 pb2 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input
XNIB2 B2 B1 nb2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ input
XNB2 nb2 VDD RAIL VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always on
XNRA2 A2 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off, junction of the rest device
XPRB2 B2 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off, junction of the rest device
XNXA2 A2 B2 RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ cross-coupled pair
XPXA2 A2 B2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ cross-coupled pair
XNXB2 B2 A2 RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ cross-coupled pair
XPXB2 B2 A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ cross-coupled pair

* stage 3
XPA3 pa3 VSS VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ always on, matches stage 1
XPIA3 A3 A2 pa3 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input
XNIA3 A3 A2 na3 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ input
XNA3 na3 VDD RAIL VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always on
XPB3 pb3 VSS VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ always on
XPIB3 B3 B2 pb3 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input
XNIB3 B3 B2 nb3 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ input
XNB3 nb3 VDD RAIL VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always on
XNRA3 A3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off, junction of the rest device
XPRB3 B3 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off, junction of the rest device
XNXA3 A3 B3 RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ cross-coupled pair
XPXA3 A3 B3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ cross-coupled pair
XNXB3 B3 A3 RAIL VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ cross-coupled pair
XPXB3 B3 A3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ cross-coupled pair

* Sections starve the shared pull-down rail. Every event is one node rising and its
* complement falling through the rail, so all six events move alike.
XNF RAIL VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ always-on footer, sets the slowest ring (138 ps at ss)
XNF0 RAIL SEC0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ unit footer, about 20 ps at ss on the slow end
XNF1 RAIL SEC1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2 $ unit footers
XNF2 RAIL SEC2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4 $ unit footers
XNF3 RAIL SEC3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8 $ unit footers
XNF4 RAIL SEC4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16 $ unit footers

* wire on each ring node, about 20 um until the ring is drawn
CA1 A1 VSS {wire}
CA2 A2 VSS {wire}
CA3 A3 VSS {wire}
CB1 B1 VSS {wire}
CB2 B2 VSS {wire}
CB3 B3 VSS {wire}

* taps, so that latches, samplers and gates never load the ring nodes
XPT0A tap0 A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ small first stage, about 2 fF on the node
XNT0A tap0 A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small first stage
XPT0B T0 tap0 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ six latch inputs and a gate
XNT0B T0 tap0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ six latch inputs and a gate
XPT1A tap1 B2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as tap 0
XNT1A tap1 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as tap 0
XPT1B T1 tap1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ as tap 0
XNT1B T1 tap1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as tap 0
XPT2A tap2 A3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as tap 0
XNT2A tap2 A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as tap 0
XPT2B T2 tap2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ as tap 0
XNT2B T2 tap2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as tap 0
XPT3A tap3 B1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as tap 0
XNT3A tap3 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as tap 0
XPT3B T3 tap3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ as tap 0
XNT3B T3 tap3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as tap 0
XPT4A tap4 A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as tap 0
XNT4A tap4 A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as tap 0
XPT4B T4 tap4 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ as tap 0
XNT4B T4 tap4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as tap 0
XPT5A tap5 B3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as tap 0
XNT5A tap5 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as tap 0
XPT5B T5 tap5 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ as tap 0
XNT5B T5 tap5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as tap 0
.ends tdc_gro
