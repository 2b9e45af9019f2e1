* Two-dimensional Vernier TDC of two gated rings, parent of the tdc_* cells
.subckt tdc REF DIV RSTB SECL0 SECL1 SECL2 SECL3 SECL4 SECH0 SECH1 SECH2 SECH3 SECH4 RAW0 RAW1 RAW2 RAW3 RAW4 RAW5 RAW6 RAW7 RAW8 RAW9 RAW10 RAW11 RAW12 RAW13 RAW14 RAW15 RAW16 RAW17 RAW18 RAW19 RAW20 RAW21 RAW22 RAW23 RAW24 RAW25 RAW26 RAW27 RAW28 RAW29 RAW30 RAW31 RAW32 RAW33 RAW34 RAW35 RAW36 RAW37 RAW38 RAW39 RAW40 RAW41 RAW42 RAW43 RAW44 RAW45 RAW46 RAW47 RAW48 RAW49 RAW50 EARLY DONE VDD VSS
* RAW0-2 H lap count, RAW3-5 H taps (P1-P3 complemented), RAW6-8 L lap count, RAW9-11 L taps,
* RAW12-14 L complements sampled at H's first event, RAW15-50 flags F(sL,sH) at 15 + 6 sL + sH

* rings: L runs from REF, H from DIV, both freeze on STOP
XGL ENL CLRB SECL0 SECL1 SECL2 SECL3 SECL4 L1 L2 L3 L1B L2B L3B VDD VSS tdc_gro
XGH ENH CLRB SECH0 SECH1 SECH2 SECH3 SECH4 H1 H2 H3 H1B H2B H3B VDD VSS tdc_gro

* Estimated wire, 40 um a ring node, 20 um a tap and 10 um a complement at 0.2 fF/um. L nodes
* also carry 3.5 fF in place of the six arbiter inputs that H nodes drive and L nodes do not.
CWL1 L1 VSS 11.5f
CWL2 L2 VSS 11.5f
CWL3 L3 VSS 11.5f
CWH1 H1 VSS 8f
CWH2 H2 VSS 8f
CWH3 H3 VSS 8f
CWTL1 RAW9 VSS 4f
CWLB1 L1B VSS 2f
CWLB2 L2B VSS 2f
CWLB3 L3B VSS 2f
CWHB1 H1B VSS 2f
CWHB2 H2B VSS 2f
CWHB3 H3B VSS 2f
CWTL2 RAW10 VSS 4f
CWTL3 RAW11 VSS 4f
CWTH1 RAW3 VSS 4f
CWTH2 RAW4 VSS 4f
CWTH3 RAW5 VSS 4f

* taps
XTL1 RAW9 L1 VDD VSS sg13g2_inv_1
XTL2 RAW10 L2 VDD VSS sg13g2_inv_1
XTL3 RAW11 L3 VDD VSS sg13g2_inv_1
XTH1 RAW3 H1 VDD VSS sg13g2_inv_1
XTH2 RAW4 H2 VDD VSS sg13g2_inv_1
XTH3 RAW5 H3 VDD VSS sg13g2_inv_1

* Flag sample pulses from about 65 to 185 ps after each H edge. Every latch has settled by then,
* and an L node that led by up to one event has not yet turned, which would read as a false H win.
XHF1 HF1 RAW3 VDD VSS sg13g2_buf_1
XHE1 HE1 HF1 VDD VSS sg13g2_buf_1
XHG1 HG1 HE1 VDD VSS sg13g2_buf_1
XHN1 HN1 HG1 VDD VSS sg13g2_inv_1
XPR1 PR1 HF1 HN1 VDD VSS sg13g2_nor2_1
XPF1 PF1 HF1 HN1 VDD VSS sg13g2_and2_1
XHF2 HF2 RAW4 VDD VSS sg13g2_buf_1
XHE2 HE2 HF2 VDD VSS sg13g2_buf_1
XHG2 HG2 HE2 VDD VSS sg13g2_buf_1
XHN2 HN2 HG2 VDD VSS sg13g2_inv_1
XPR2 PR2 HF2 HN2 VDD VSS sg13g2_nor2_1
XPF2 PF2 HF2 HN2 VDD VSS sg13g2_and2_1
XHF3 HF3 RAW5 VDD VSS sg13g2_buf_1
XHE3 HE3 HF3 VDD VSS sg13g2_buf_1
XHG3 HG3 HE3 VDD VSS sg13g2_buf_1
XHN3 HN3 HG3 VDD VSS sg13g2_inv_1
XPR3 PR3 HF3 HN3 VDD VSS sg13g2_nor2_1
XPF3 PF3 HF3 HN3 VDD VSS sg13g2_and2_1

* Arbiter matrix. Source s is ring event s mod 6: P1 fall, P2 rise, P3 fall, P1 rise, P2 fall,
* P3 rise. Pairs of unlike edges take L's complement, so those latches see L one inverter late.
XA00 L1 H1 PF1 CLRB RAW15 VDD VSS tdc_arbiter_fall
XA01 L1B H2 PR2 CLRB RAW16 WA01 VDD VSS tdc_arbiter
XA02 L1 H3 PF3 CLRB RAW17 VDD VSS tdc_arbiter_fall
XA03 L1B H1 PR1 CLRB RAW18 WA03 VDD VSS tdc_arbiter
XA04 L1 H2 PF2 CLRB RAW19 VDD VSS tdc_arbiter_fall
XA05 L1B H3 PR3 CLRB RAW20 WA05 VDD VSS tdc_arbiter
XA10 L2B H1 PF1 CLRB RAW21 VDD VSS tdc_arbiter_fall
XA11 L2 H2 PR2 CLRB RAW22 WA11 VDD VSS tdc_arbiter
XA12 L2B H3 PF3 CLRB RAW23 VDD VSS tdc_arbiter_fall
XA13 L2 H1 PR1 CLRB RAW24 WA13 VDD VSS tdc_arbiter
XA14 L2B H2 PF2 CLRB RAW25 VDD VSS tdc_arbiter_fall
XA15 L2 H3 PR3 CLRB RAW26 WA15 VDD VSS tdc_arbiter
XA20 L3 H1 PF1 CLRB RAW27 VDD VSS tdc_arbiter_fall
XA21 L3B H2 PR2 CLRB RAW28 WA21 VDD VSS tdc_arbiter
XA22 L3 H3 PF3 CLRB RAW29 VDD VSS tdc_arbiter_fall
XA23 L3B H1 PR1 CLRB RAW30 WA23 VDD VSS tdc_arbiter
XA24 L3 H2 PF2 CLRB RAW31 VDD VSS tdc_arbiter_fall
XA25 L3B H3 PR3 CLRB RAW32 WA25 VDD VSS tdc_arbiter
XA30 L1B H1 PF1 CLRB RAW33 VDD VSS tdc_arbiter_fall
XA31 L1 H2 PR2 CLRB RAW34 WA31 VDD VSS tdc_arbiter
XA32 L1B H3 PF3 CLRB RAW35 VDD VSS tdc_arbiter_fall
XA33 L1 H1 PR1 CLRB RAW36 WA33 VDD VSS tdc_arbiter
XA34 L1B H2 PF2 CLRB RAW37 VDD VSS tdc_arbiter_fall
XA35 L1 H3 PR3 CLRB RAW38 WA35 VDD VSS tdc_arbiter
XA40 L2 H1 PF1 CLRB RAW39 VDD VSS tdc_arbiter_fall
XA41 L2B H2 PR2 CLRB RAW40 WA41 VDD VSS tdc_arbiter
XA42 L2 H3 PF3 CLRB RAW41 VDD VSS tdc_arbiter_fall
XA43 L2B H1 PR1 CLRB RAW42 WA43 VDD VSS tdc_arbiter
XA44 L2 H2 PF2 CLRB RAW43 VDD VSS tdc_arbiter_fall
XA45 L2B H3 PR3 CLRB RAW44 WA45 VDD VSS tdc_arbiter
XA50 L3B H1 PF1 CLRB RAW45 VDD VSS tdc_arbiter_fall
XA51 L3 H2 PR2 CLRB RAW46 WA51 VDD VSS tdc_arbiter
XA52 L3B H3 PF3 CLRB RAW47 VDD VSS tdc_arbiter_fall
XA53 L3 H1 PR1 CLRB RAW48 WA53 VDD VSS tdc_arbiter
XA54 L3B H2 PF2 CLRB RAW49 VDD VSS tdc_arbiter_fall
XA55 L3 H3 PR3 CLRB RAW50 WA55 VDD VSS tdc_arbiter

* REF/DIV arbiter, its flag is EARLY
XARD REF DIV REFP CLRB EARLY WREF VDD VSS tdc_arbiter

* control, diagonal select, lap counters
XCTL REF DIV RSTB WREF DA DB RAW8 ENL ENH STOPB CLRB REFP VDD VSS tdc_ctrl
XSEL ENH L1B L2B L3B CLRB RAW15 RAW16 RAW17 RAW18 RAW19 RAW20 RAW21 RAW22 RAW23 RAW24 RAW25 RAW26 RAW27 RAW28 RAW29 RAW30 RAW31 RAW32 RAW33 RAW34 RAW35 RAW36 RAW37 RAW38 RAW39 RAW40 RAW41 RAW42 RAW43 RAW44 RAW45 RAW46 RAW47 RAW48 RAW49 RAW50 DONE DA DB RAW12 RAW13 RAW14 VDD VSS tdc_select
XCL RAW11 CLRB RAW6 RAW7 RAW8 VDD VSS tdc_count
XCH RAW5 CLRB RAW0 RAW1 RAW2 VDD VSS tdc_count
.ends tdc
