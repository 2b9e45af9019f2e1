* Two-dimensional Vernier TDC, two gated rings and 36 latch arbiters
.subckt tdc REF DIV RSTB SECL0 SECL1 SECL2 SECL3 SECL4 SECH0 SECH1 SECH2 SECH3 SECH4 RAW0 RAW1 RAW2 RAW3 RAW4 RAW5 RAW6 RAW7 RAW8 RAW9 RAW10 RAW11 RAW12 RAW13 RAW14 RAW15 RAW16 RAW17 RAW18 RAW19 RAW20 RAW21 RAW22 RAW23 RAW24 RAW25 RAW26 RAW27 RAW28 RAW29 RAW30 RAW31 RAW32 RAW33 RAW34 RAW35 RAW36 RAW37 RAW38 RAW39 RAW40 RAW41 RAW42 RAW43 EARLY DONE VDD VSS

* rings, L from REF and H from DIV
XL ENL SECL0 SECL1 SECL2 SECL3 SECL4 L1 L2 L3 L1B L2B L3B VDD VSS tdc_gro
XH ENH SECH0 SECH1 SECH2 SECH3 SECH4 H1 H2 H3 H1B H2B H3B VDD VSS tdc_gro

* control
XCTL REF DIV RSTB RUN ENL ENH CLRB CLR EARLY VDD VSS tdc_ctrl

* Sampler clocks, one per H event, taken from the true H nodes so that no complement
* delay adds to the sample time. CK3 to CK5 would rise at arming, because their nodes
* rest at the level that follows the event, so each opens once H is past the event
* before (flags set about 1.2 events after their own event).
XG1 H2 STOP CLR CK1 VDD VSS tdc_gate_rise
XG2 H3 SN CLRB CK2 VDD VSS tdc_gate_fall
XG3 H1 STOP QSB CK3 VDD VSS tdc_gate_rise
XG4 H2 SN Q1 CK4 VDD VSS tdc_gate_fall
XG5 H3 STOP Q2B CK5 VDD VSS tdc_gate_rise

* The column of H event 5 is read at event 6, not at event 0, which has no event
* before it. Its clock opens once H passed event 3.
XG6 H1 SN Q3 CK6 VDD VSS tdc_gate_fall

* The L nodes get the input load of those gates as dummies
XPDL1 VDD L1 VDD VDD sg13_lv_pmos w=4.6u l=0.13u ad=1.564p as=1.564p pd=9.88u ps=9.88u $ dummy, the PMOS of one rise and one fall gate
XNDL1 VSS L1 VSS VSS sg13_lv_nmos w=2.1u l=0.13u ad=0.714p as=0.714p pd=4.88u ps=4.88u $ dummy, the NMOS of one rise and one fall gate
XPDL2 VDD L2 VDD VDD sg13_lv_pmos w=4.6u l=0.13u ad=1.564p as=1.564p pd=9.88u ps=9.88u $ dummy, the PMOS of one rise and one fall gate
XNDL2 VSS L2 VSS VSS sg13_lv_nmos w=2.1u l=0.13u ad=0.714p as=0.714p pd=4.88u ps=4.88u $ dummy, the NMOS of one rise and one fall gate
XPDL3 VDD L3 VDD VDD sg13_lv_pmos w=4.6u l=0.13u ad=1.564p as=1.564p pd=9.88u ps=9.88u $ dummy, the PMOS of one rise and one fall gate
XNDL3 VSS L3 VSS VSS sg13_lv_nmos w=2.1u l=0.13u ad=0.714p as=0.714p pd=4.88u ps=4.88u $ dummy, the NMOS of one rise and one fall gate

* Arbiter matrix. Latch (sL, sH) races L event sL against H event sH and is read at
* H event sH + 1. Unlike edges take the H complement. RAW bit 4 + 6 sL + sH.
XA00 L1 H1 W00 VDD VSS tdc_latch_fall
XS00 W00 CK1 CLR RAW4 VDD VSS tdc_sample
XA01 L1 H2B W01 VDD VSS tdc_latch_fall
XS01 W01 CK2 CLR RAW5 VDD VSS tdc_sample
XA02 L1 H3 W02 VDD VSS tdc_latch_fall
XS02 W02 CK3 CLR RAW6 VDD VSS tdc_sample
XA03 L1 H1B W03 VDD VSS tdc_latch_fall
XS03 W03 CK4 CLR RAW7 VDD VSS tdc_sample
XA04 L1 H2 W04 VDD VSS tdc_latch_fall
XS04 W04 CK5 CLR RAW8 VDD VSS tdc_sample
XA05 L1 H3B W05 VDD VSS tdc_latch_fall
XS05 W05 CK6 CLR RAW9 VDD VSS tdc_sample
XA10 L2 H1B W10 VDD VSS tdc_latch_rise
XS10 W10 CK1 CLR RAW10 VDD VSS tdc_sample
XA11 L2 H2 W11 VDD VSS tdc_latch_rise
XS11 W11 CK2 CLR RAW11 VDD VSS tdc_sample
XA12 L2 H3B W12 VDD VSS tdc_latch_rise
XS12 W12 CK3 CLR RAW12 VDD VSS tdc_sample
XA13 L2 H1 W13 VDD VSS tdc_latch_rise
XS13 W13 CK4 CLR RAW13 VDD VSS tdc_sample
XA14 L2 H2B W14 VDD VSS tdc_latch_rise
XS14 W14 CK5 CLR RAW14 VDD VSS tdc_sample
XA15 L2 H3 W15 VDD VSS tdc_latch_rise
XS15 W15 CK6 CLR RAW15 VDD VSS tdc_sample
XA20 L3 H1 W20 VDD VSS tdc_latch_fall
XS20 W20 CK1 CLR RAW16 VDD VSS tdc_sample
XA21 L3 H2B W21 VDD VSS tdc_latch_fall
XS21 W21 CK2 CLR RAW17 VDD VSS tdc_sample
XA22 L3 H3 W22 VDD VSS tdc_latch_fall
XS22 W22 CK3 CLR RAW18 VDD VSS tdc_sample
XA23 L3 H1B W23 VDD VSS tdc_latch_fall
XS23 W23 CK4 CLR RAW19 VDD VSS tdc_sample
XA24 L3 H2 W24 VDD VSS tdc_latch_fall
XS24 W24 CK5 CLR RAW20 VDD VSS tdc_sample
XA25 L3 H3B W25 VDD VSS tdc_latch_fall
XS25 W25 CK6 CLR RAW21 VDD VSS tdc_sample
XA30 L1 H1B W30 VDD VSS tdc_latch_rise
XS30 W30 CK1 CLR RAW22 VDD VSS tdc_sample
XA31 L1 H2 W31 VDD VSS tdc_latch_rise
XS31 W31 CK2 CLR RAW23 VDD VSS tdc_sample
XA32 L1 H3B W32 VDD VSS tdc_latch_rise
XS32 W32 CK3 CLR RAW24 VDD VSS tdc_sample
XA33 L1 H1 W33 VDD VSS tdc_latch_rise
XS33 W33 CK4 CLR RAW25 VDD VSS tdc_sample
XA34 L1 H2B W34 VDD VSS tdc_latch_rise
XS34 W34 CK5 CLR RAW26 VDD VSS tdc_sample
XA35 L1 H3 W35 VDD VSS tdc_latch_rise
XS35 W35 CK6 CLR RAW27 VDD VSS tdc_sample
XA40 L2 H1 W40 VDD VSS tdc_latch_fall
XS40 W40 CK1 CLR RAW28 VDD VSS tdc_sample
XA41 L2 H2B W41 VDD VSS tdc_latch_fall
XS41 W41 CK2 CLR RAW29 VDD VSS tdc_sample
XA42 L2 H3 W42 VDD VSS tdc_latch_fall
XS42 W42 CK3 CLR RAW30 VDD VSS tdc_sample
XA43 L2 H1B W43 VDD VSS tdc_latch_fall
XS43 W43 CK4 CLR RAW31 VDD VSS tdc_sample
XA44 L2 H2 W44 VDD VSS tdc_latch_fall
XS44 W44 CK5 CLR RAW32 VDD VSS tdc_sample
XA45 L2 H3B W45 VDD VSS tdc_latch_fall
XS45 W45 CK6 CLR RAW33 VDD VSS tdc_sample
XA50 L3 H1B W50 VDD VSS tdc_latch_rise
XS50 W50 CK1 CLR RAW34 VDD VSS tdc_sample
XA51 L3 H2 W51 VDD VSS tdc_latch_rise
XS51 W51 CK2 CLR RAW35 VDD VSS tdc_sample
XA52 L3 H3B W52 VDD VSS tdc_latch_rise
XS52 W52 CK3 CLR RAW36 VDD VSS tdc_sample
XA53 L3 H1 W53 VDD VSS tdc_latch_rise
XS53 W53 CK4 CLR RAW37 VDD VSS tdc_sample
XA54 L3 H2B W54 VDD VSS tdc_latch_rise
XS54 W54 CK5 CLR RAW38 VDD VSS tdc_sample
XA55 L3 H3 W55 VDD VSS tdc_latch_rise
XS55 W55 CK6 CLR RAW39 VDD VSS tdc_sample

* L state at H event 0. H1 and each L node drive an equal three-inverter chain, so the
* samplers see sharp edges and both sides see the same delay. One inverter with the
* ring's slow edges left the samplers an aperture of about 100 ps.
XPCH1 cH1 H1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small first stage, light on the ring
XNCH1 cH1 H1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of the PMOS
XPCH2 cH2 cH1 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ fanout of three
XNCH2 cH2 cH1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ half of the PMOS
XPCH3 CKD cH2 VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ five samplers and a flag
XNCH3 CKD cH2 VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half of the PMOS
XPCL11 cL11 L1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same chain as on H1
XNCL11 cL11 L1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same chain as on H1
XPCL12 cL12 cL11 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ same chain as on H1
XNCL12 cL12 cL11 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ same chain as on H1
XPCL13 LD1 cL12 VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ same chain as on H1
XNCL13 LD1 cL12 VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same chain as on H1
XPCL21 cL21 L2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same chain as on H1
XNCL21 cL21 L2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same chain as on H1
XPCL22 cL22 cL21 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ same chain as on H1
XNCL22 cL22 cL21 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ same chain as on H1
XPCL23 LD2 cL22 VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ same chain as on H1
XNCL23 LD2 cL22 VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same chain as on H1
XPCL31 cL31 L3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same chain as on H1
XNCL31 cL31 L3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same chain as on H1
XPCL32 cL32 cL31 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ same chain as on H1
XNCL32 cL32 cL31 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ same chain as on H1
XPCL33 LD3 cL32 VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ same chain as on H1
XNCL33 LD3 cL32 VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same chain as on H1
* the CKD load again on each L chain
XPLD1 VDD LD1 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ dummy, about the clock input of four samplers and a flag
XNLD1 VSS LD1 VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ dummy, about the clock input of four samplers and a flag
XPLD2 VDD LD2 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ dummy, about the clock input of four samplers and a flag
XNLD2 VSS LD2 VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ dummy, about the clock input of four samplers and a flag
XPLD3 VDD LD3 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ dummy, about the clock input of four samplers and a flag
XNLD3 VSS LD3 VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ dummy, about the clock input of four samplers and a flag
* chain input load on the other H nodes
XPHD2 VDD H2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ dummy of the chain input
XNHD2 VSS H2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ dummy of the chain input
XPHD3 VDD H3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ dummy of the chain input
XNHD3 VSS H3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ dummy of the chain input
XD1 LD1 CKD Q2B CLR RAW0 VDD VSS tdc_sample_en
XD2 LD2 CKD Q2B CLR RAW1 VDD VSS tdc_sample_en
XD3 LD3 CKD Q2B CLR RAW2 VDD VSS tdc_sample_en
XD4 LAP5D CKD Q2B CLR RAW3 VDD VSS tdc_sample_en

* LAP5, set by the first P3 rise of L after its first fall. It must reach its sampler
* about as late as the L state does through its chain. Straight from the flag it came
* 0.1 ns early (a state sampled as event 4 read as event 10), through the chain 0.05 ns
* late (event 6 read as event 0), so two slow inverters follow the flag.
XLA LD3 VDD VDD CLRB LAP2 LAP2B VDD VSS tdc_flag
XLB L3 VDD LAP2 CLRB LAP5 LAP5B VDD VSS tdc_flag
XPLP1 lapx LAP5B VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, about 50 ps
XNLP1 lapx LAP5B VSS VSS sg13_lv_nmos w=0.15u l=0.18u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ half of the PMOS
XPLP2 LAP5D lapx VDD VDD sg13_lv_pmos w=0.6u l=0.18u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ long, about 50 ps, drives one sampler
XNLP2 LAP5D lapx VSS VSS sg13_lv_nmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ half of the PMOS

* H progress flags for the clock gates and the first-lap samplers
XQS CKD VDD VDD CLRB QS QSB VDD VSS tdc_flag
XQ1 CK1 VDD VDD CLRB Q1 Q1B VDD VSS tdc_flag
XQ3 CK3 VDD VDD CLRB Q3 Q3B VDD VSS tdc_flag

* Lap flags, one chain alternating between events 2, 8, 14, 20 and 5, 11, 17. RAW40 to
* RAW43 are set by events 8, 11, 14 and 17, two events after 6, 9, 12 and 15. That
* still tells the laps apart, because the event that samples the first win always
* passes, and it gives STOP five H events to block the clocks. Each flag also takes a
* ring node as a window (H3B high for events 2 to 4, H3 for 5 to 7), because the gated
* clocks fall up to 0.2 ns after their node and would overlap.
XQ2 CK2 H3B VDD CLRB Q2 Q2B VDD VSS tdc_flag
XQ5 CK5 H3 Q2 CLRB Q5 Q5B VDD VSS tdc_flag
XQ8 CK2 H3B Q5 CLRB RAW40 Q8B VDD VSS tdc_flag
XQ11 CK5 H3 RAW40 CLRB RAW41 Q11B VDD VSS tdc_flag
XQ14 CK2 H3B RAW41 CLRB RAW42 Q14B VDD VSS tdc_flag
XQ17 CK5 H3 RAW42 CLRB RAW43 Q17B VDD VSS tdc_flag
XQ20 CK2 H3B RAW43 CLRB TOUT Q20B VDD VSS tdc_flag
* window inputs again on the other ring nodes
XNWH1 VSS H1 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u $ dummy of the flag window inputs
XNWH1B VSS H1B VSS VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ dummy of the flag window inputs
XNWH2 VSS H2 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u $ dummy of the flag window inputs
XNWH2B VSS H2B VSS VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ dummy of the flag window inputs
XNWL1 VSS L1 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u $ dummy of the flag window inputs
XNWL2 VSS L2 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u $ dummy of the flag window inputs
XNWL3 VSS L3 VSS VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u $ dummy of the flag window inputs

* STOP and DONE
XST RAW4 RAW5 RAW6 RAW7 RAW8 RAW9 RAW10 RAW11 RAW12 RAW13 RAW14 RAW15 RAW16 RAW17 RAW18 RAW19 RAW20 RAW21 RAW22 RAW23 RAW24 RAW25 RAW26 RAW27 RAW28 RAW29 RAW30 RAW31 RAW32 RAW33 RAW34 RAW35 RAW36 RAW37 RAW38 RAW39 RAW0 RAW1 RAW2 TOUT CLRB SN STOP RUN VDD VSS tdc_stop
XPDN DONE SN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ DONE, kept off SN
XNDN DONE SN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of the PMOS

* Estimated wire at 0.2 fF/um: 40 um a ring node, 10 um a complement, 30 um a sampler
* clock, 60 um for SN, STOP, RUN, CLRB and CLR
CWL1 L1 VSS 8f
CWL1B L1B VSS 2f
CWL2 L2 VSS 8f
CWL2B L2B VSS 2f
CWL3 L3 VSS 8f
CWL3B L3B VSS 2f
CWH1 H1 VSS 8f
CWH1B H1B VSS 2f
CWH2 H2 VSS 8f
CWH2B H2B VSS 2f
CWH3 H3 VSS 8f
CWH3B H3B VSS 2f
CWCK1 CK1 VSS 6f
CWCK2 CK2 VSS 6f
CWCK3 CK3 VSS 6f
CWCK4 CK4 VSS 6f
CWCK5 CK5 VSS 6f
CWCK6 CK6 VSS 6f
CWCKD CKD VSS 4f
CWLD1 LD1 VSS 4f
CWLD2 LD2 VSS 4f
CWLD3 LD3 VSS 4f
CWSN SN VSS 12f
CWSTOP STOP VSS 12f
CWRUN RUN VSS 12f
CWCLRB CLRB VSS 12f
CWCLR CLR VSS 12f
.ends tdc
