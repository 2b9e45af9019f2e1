* Two-dimensional Vernier TDC: two pseudo-differential rings, a 6 x 6 arbiter matrix, six columns
.subckt tdc REF DIV RSTB SECL0 SECL1 SECL2 SECL3 SECL4 SECH0 SECH1 SECH2 SECH3 SECH4 RAW0 RAW1 RAW2 RAW3 RAW4 RAW5 RAW6 RAW7 RAW8 RAW9 RAW10 RAW11 RAW12 RAW13 RAW14 RAW15 RAW16 RAW17 EARLY DONE VDD VSS ringwire=4f

* rings, L from REF and H from DIV
XL ENL SECL0 SECL1 SECL2 SECL3 SECL4 LT0 LT1 LT2 LT3 LT4 LT5 VDD VSS tdc_gro wire={ringwire}
XH ENH SECH0 SECH1 SECH2 SECH3 SECH4 HT0 HT1 HT2 HT3 HT4 HT5 VDD VSS tdc_gro wire={ringwire}
XCTL REF DIV RSTB LF9 LF12 DONE ENL ENH LSTART CLRB EARLY VDD VSS tdc_ctrl

* tap lines across the matrix, about 40 um each
CWH0 HT0 VSS 8f
CWL0 LT0 VSS 8f
CWH1 HT1 VSS 8f
CWL1 LT1 VSS 8f
CWH2 HT2 VSS 8f
CWL2 LT2 VSS 8f
CWH3 HT3 VSS 8f
CWL3 LT3 VSS 8f
CWH4 HT4 VSS 8f
CWL4 LT4 VSS 8f
CWH5 HT5 VSS 8f
CWL5 LT5 VSS 8f

* Arbiter (c, j) races H tap c against L tap j. W is high when H came first.
XA00 HT0 LT0 X00 W00 VDD VSS tdc_arb
XA01 HT0 LT1 X01 W01 VDD VSS tdc_arb
XA02 HT0 LT2 X02 W02 VDD VSS tdc_arb
XA03 HT0 LT3 X03 W03 VDD VSS tdc_arb
XA04 HT0 LT4 X04 W04 VDD VSS tdc_arb
XA05 HT0 LT5 X05 W05 VDD VSS tdc_arb
XA10 HT1 LT0 X10 W10 VDD VSS tdc_arb
XA11 HT1 LT1 X11 W11 VDD VSS tdc_arb
XA12 HT1 LT2 X12 W12 VDD VSS tdc_arb
XA13 HT1 LT3 X13 W13 VDD VSS tdc_arb
XA14 HT1 LT4 X14 W14 VDD VSS tdc_arb
XA15 HT1 LT5 X15 W15 VDD VSS tdc_arb
XA20 HT2 LT0 X20 W20 VDD VSS tdc_arb
XA21 HT2 LT1 X21 W21 VDD VSS tdc_arb
XA22 HT2 LT2 X22 W22 VDD VSS tdc_arb
XA23 HT2 LT3 X23 W23 VDD VSS tdc_arb
XA24 HT2 LT4 X24 W24 VDD VSS tdc_arb
XA25 HT2 LT5 X25 W25 VDD VSS tdc_arb
XA30 HT3 LT0 X30 W30 VDD VSS tdc_arb
XA31 HT3 LT1 X31 W31 VDD VSS tdc_arb
XA32 HT3 LT2 X32 W32 VDD VSS tdc_arb
XA33 HT3 LT3 X33 W33 VDD VSS tdc_arb
XA34 HT3 LT4 X34 W34 VDD VSS tdc_arb
XA35 HT3 LT5 X35 W35 VDD VSS tdc_arb
XA40 HT4 LT0 X40 W40 VDD VSS tdc_arb
XA41 HT4 LT1 X41 W41 VDD VSS tdc_arb
XA42 HT4 LT2 X42 W42 VDD VSS tdc_arb
XA43 HT4 LT3 X43 W43 VDD VSS tdc_arb
XA44 HT4 LT4 X44 W44 VDD VSS tdc_arb
XA45 HT4 LT5 X45 W45 VDD VSS tdc_arb
XA50 HT5 LT0 X50 W50 VDD VSS tdc_arb
XA51 HT5 LT1 X51 W51 VDD VSS tdc_arb
XA52 HT5 LT2 X52 W52 VDD VSS tdc_arb
XA53 HT5 LT3 X53 W53 VDD VSS tdc_arb
XA54 HT5 LT4 X54 W54 VDD VSS tdc_arb
XA55 HT5 LT5 X55 W55 VDD VSS tdc_arb

* L state. The first H events come faster than the later ones, so the diagonal is taken at H
* event 3, when H runs at its own pace. Arbiter (3, j) tells whether L tap j rose before that
* event, and its sampler reads it a buffer delay later. The newest L tap that came first stays
* high for two more L events, so it names the last L event before H event 3 even if the oldest
* tap has already fallen, and a sample taken before a close race has resolved names either that
* event or the one before, whose codes meet. The samplers act only between C0 and C6.
XES ENS C0 C6B VDD VSS sg13g2_and2_1
XESB ENSB ENS VDD VSS sg13g2_inv_1
XQ0 W30 HB3 ENS ENSB CLRB LQ0 LQB0 VDD VSS tdc_hsample
XQ1 W31 HB3 ENS ENSB CLRB LQ1 LQB1 VDD VSS tdc_hsample
XQ2 W32 HB3 ENS ENSB CLRB LQ2 LQB2 VDD VSS tdc_hsample
XQ3 W33 HB3 ENS ENSB CLRB LQ3 LQB3 VDD VSS tdc_hsample
XQ4 W34 HB3 ENS ENSB CLRB LQ4 LQB4 VDD VSS tdc_hsample
XQ5 W35 HB3 ENS ENSB CLRB LQ5 LQB5 VDD VSS tdc_hsample

* Diagonal select: line j is high when L tap j came first and tap j + 1 did not. All lines
* stay low until the samplers have been clocked.
XS0 S0 LQ0 LQB1 VDD VSS sg13g2_nor2_2
XSB0 SB0 S0 VDD VSS sg13g2_inv_1
XS1 S1 LQ1 LQB2 VDD VSS sg13g2_nor2_2
XSB1 SB1 S1 VDD VSS sg13g2_inv_1
XS2 S2 LQ2 LQB3 VDD VSS sg13g2_nor2_2
XSB2 SB2 S2 VDD VSS sg13g2_inv_1
XS3 S3 LQ3 LQB4 VDD VSS sg13g2_nor2_2
XSB3 SB3 S3 VDD VSS sg13g2_inv_1
XS4 S4 LQ4 LQB5 VDD VSS sg13g2_nor2_2
XSB4 SB4 S4 VDD VSS sg13g2_inv_1
XS5 S5 LQ5 LQB0 VDD VSS sg13g2_nor2_2
XSB5 SB5 S5 VDD VSS sg13g2_inv_1

* The L ring's node levels after that event, A1 A2 A3, for the raw word
XR0 RAW0 S0 S1 S2 VDD VSS sg13g2_or3_1
XR1 RAW1 S4 S5 S0 VDD VSS sg13g2_or3_1
XR2 RAW2 S2 S3 S4 VDD VSS sg13g2_or3_1

* Column c reads arbiter (c, c - 3 + j) for select line j, one H event after each race. Its
* two last samples are races m and m + 6, with m from 5 (column 5) to 10 (column 4). Race 4 is
* left out because its sample would come before the select has settled.
XC0 W03 W04 W05 W00 W01 W02 S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 CK0 CLRB RAW6 RAW12 VDD VSS tdc_column
XC1 W14 W15 W10 W11 W12 W13 S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 CK1 CLRB RAW7 RAW13 VDD VSS tdc_column
XC2 W25 W20 W21 W22 W23 W24 S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 CK2 CLRB RAW8 RAW14 VDD VSS tdc_column
XC3 W30 W31 W32 W33 W34 W35 S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 CK3 CLRB RAW9 RAW15 VDD VSS tdc_column
XC4 W41 W42 W43 W44 W45 W40 S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 CK4 CLRB RAW10 RAW16 VDD VSS tdc_column
XC5 W52 W53 W54 W55 W50 W51 S0 S1 S2 S3 S4 S5 SB0 SB1 SB2 SB3 SB4 SB5 CK5 CLRB RAW11 RAW17 VDD VSS tdc_column

* Column clocks. A column's stop comes from the H event of its last sample, or the one before,
* and reaches the enable about three events later through the counter, so it lands between the
* last edge and the next one. The enables open when the clear ends, and the early clock edges
* shift out before the last two.
XE12 EN12 CLRB S12B VDD VSS sg13g2_and2_1
XE14 EN14 CLRB S14B VDD VSS sg13g2_and2_1
XE16 EN16 CLRB S16B VDD VSS sg13g2_and2_1
XG0 HT1 EN12 CK0 VDD VSS tdc_gate
XG1 HT2 EN14 CK1 VDD VSS tdc_gate
XG2 HT3 EN14 CK2 VDD VSS tdc_gate
XG3 HT4 EN16 CK3 VDD VSS tdc_gate
XG4 HT5 EN16 CK4 VDD VSS tdc_gate
XG5 HT0 EN12 CK5 VDD VSS tdc_gate

* H event counter. Every flag takes the one set four or six events earlier, so none races its
* own clock. C0 comes straight from the tap because it opens the state samplers. DONE is event 18.
XHB0 HB0 HT0 VDD VSS sg13g2_buf_4
XHB1 HB1 HT1 VDD VSS sg13g2_buf_4
XHB2 HB2 HT2 VDD VSS sg13g2_buf_4
XHB3 HB3 HT3 VDD VSS sg13g2_buf_4
XHB4 HB4 HT4 VDD VSS sg13g2_buf_4
XHB5 HB5 HT5 VDD VSS sg13g2_buf_4
XK4 CK4G HB4 C0 VDD VSS sg13g2_and2_1
XN0 VDD HT0 CLRB C0 VDD VSS tdc_flop
XN6 C0 HB0 CLRB C6 VDD VSS tdc_flop
XN10 C6 CK4G CLRB C10 VDD VSS tdc_flop
XN12 C6 HB0 CLRB S12 VDD VSS tdc_flop
XN14 C10 HB2 CLRB S14 VDD VSS tdc_flop
XN16 S12 CK4G CLRB S16 VDD VSS tdc_flop
XN18 S14 HB0 CLRB DONE VDD VSS tdc_flop
XC6B C6B C6 VDD VSS sg13g2_inv_1
XS12B S12B S12 VDD VSS sg13g2_inv_1
XS14B S14B S14 VDD VSS sg13g2_inv_1
XS16B S16B S16 VDD VSS sg13g2_inv_1

* L event flags, frozen when the state is sampled. LF12 keeps counting and stops L when H
* never started.
XK3H CK3H HB3 C0 VDD VSS sg13g2_and2_1
XN3 VDD CK3H CLRB C3 VDD VSS tdc_flop
XC3B C3B C3 VDD VSS sg13g2_inv_1
XLB0 LB0 LT0 VDD VSS sg13g2_buf_2
XLB1 LB1 LT1 VDD VSS sg13g2_buf_2
XLB2 LB2 LT2 VDD VSS sg13g2_buf_2
XLB3 LB3 LT3 VDD VSS sg13g2_buf_2
XLB4 LB4 LT4 VDD VSS sg13g2_buf_2
XLB5 LB5 LT5 VDD VSS sg13g2_buf_2
XK0 CKL0 LB0 C3B VDD VSS sg13g2_and2_1
XK3 CKL3 LB3 LSTART C3B VDD VSS sg13g2_and3_1
XLF0 VDD CKL0 CLRB LF0 VDD VSS tdc_flop
XLF3 LF0 CKL3 CLRB RAW3 VDD VSS tdc_flop
XLF6 RAW3 CKL0 CLRB RAW4 VDD VSS tdc_flop
XLF9 RAW4 CKL3 CLRB LF9 VDD VSS tdc_flop
XLF9R RAW5 LF9 VDD VSS sg13g2_buf_1
XLF12 LF9 LB0 CLRB LF12 VDD VSS tdc_flop

* Equal side loads: the clock of C0 on every H tap
XDPH1 VDD HT1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ C0 clock
XDNH1 VSS HT1 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u $ C0 clock
XDPH2 VDD HT2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ C0 clock
XDNH2 VSS HT2 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u $ C0 clock
XDPH3 VDD HT3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ C0 clock
XDNH3 VSS HT3 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u $ C0 clock
XDPH4 VDD HT4 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ C0 clock
XDNH4 VSS HT4 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u $ C0 clock
XDPH5 VDD HT5 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ C0 clock
XDNH5 VSS HT5 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u $ C0 clock
.ends tdc
