* DCO coarse bank, differential switched cap_cmim cells
.subckt dco_coarse TP TN C0 C1 C2 C3 C4 C5 VDD VSS

* fixed capacitance
XCF TP TN cap_cmim w=17.9u l=17.9u  $ 483 fF, puts the all-off band near 4.4 GHz with the 1.2 nH coil

* switched cells
* Every cell is built of 16 fF unit capacitors, so the bits and the segments ratio exactly. Both
* plates of a cell sit at the inverted bit through 110 kohm, so an off switch has its gate 1.2 V below
* its channel and an on switch is held at ground.

* C0, 1 unit
XCA0_0 TP a0 cap_cmim w=3.25u l=3.25u  $ unit, about 6 fF differential when in (10 MHz at 4 GHz)
XCB0_0 TN b0 cap_cmim w=3.25u l=3.25u
XMS0 a0 C0 b0 VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u  $ 6 um a unit, 115 ohm against the unit's 8 fF gives Q near 45
XRA0 a0 off0 VSS rhigh w=0.5u l=34u  $ 110 kohm, a loss of under 2 % of the tank Q over all cells
XRB0 b0 off0 VSS rhigh w=0.5u l=34u

* C1, 2 units
XCA1_0 TP a1 cap_cmim w=3.25u l=3.25u
XCB1_0 TN b1 cap_cmim w=3.25u l=3.25u
XCA1_1 TP a1 cap_cmim w=3.25u l=3.25u
XCB1_1 TN b1 cap_cmim w=3.25u l=3.25u
XMS1 a1 C1 b1 VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u  $ 2 units
XRA1 a1 off1 VSS rhigh w=0.5u l=34u
XRB1 b1 off1 VSS rhigh w=0.5u l=34u

* C2, 4 units
XCA2_0 TP a2 cap_cmim w=3.25u l=3.25u
XCB2_0 TN b2 cap_cmim w=3.25u l=3.25u
XCA2_1 TP a2 cap_cmim w=3.25u l=3.25u
XCB2_1 TN b2 cap_cmim w=3.25u l=3.25u
XCA2_2 TP a2 cap_cmim w=3.25u l=3.25u
XCB2_2 TN b2 cap_cmim w=3.25u l=3.25u
XCA2_3 TP a2 cap_cmim w=3.25u l=3.25u
XCB2_3 TN b2 cap_cmim w=3.25u l=3.25u
XMS2 a2 C2 b2 VSS sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27u ps=33.6u  $ 4 units
XRA2 a2 off2 VSS rhigh w=0.5u l=34u
XRB2 b2 off2 VSS rhigh w=0.5u l=34u

* C3, 1 segment of eight units
XCAs0_0 TP as0 cap_cmim w=3.25u l=3.25u
XCBs0_0 TN bs0 cap_cmim w=3.25u l=3.25u
XCAs0_1 TP as0 cap_cmim w=3.25u l=3.25u
XCBs0_1 TN bs0 cap_cmim w=3.25u l=3.25u
XCAs0_2 TP as0 cap_cmim w=3.25u l=3.25u
XCBs0_2 TN bs0 cap_cmim w=3.25u l=3.25u
XCAs0_3 TP as0 cap_cmim w=3.25u l=3.25u
XCBs0_3 TN bs0 cap_cmim w=3.25u l=3.25u
XCAs0_4 TP as0 cap_cmim w=3.25u l=3.25u
XCBs0_4 TN bs0 cap_cmim w=3.25u l=3.25u
XCAs0_5 TP as0 cap_cmim w=3.25u l=3.25u
XCBs0_5 TN bs0 cap_cmim w=3.25u l=3.25u
XCAs0_6 TP as0 cap_cmim w=3.25u l=3.25u
XCBs0_6 TN bs0 cap_cmim w=3.25u l=3.25u
XCAs0_7 TP as0 cap_cmim w=3.25u l=3.25u
XCBs0_7 TN bs0 cap_cmim w=3.25u l=3.25u
XMSs0 as0 C3 bs0 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u  $ 8 units
XRAs0 as0 off3 VSS rhigh w=0.5u l=34u
XRBs0 bs0 off3 VSS rhigh w=0.5u l=34u

* C4, 2 segments of eight units
XCAs1_0 TP as1 cap_cmim w=3.25u l=3.25u
XCBs1_0 TN bs1 cap_cmim w=3.25u l=3.25u
XCAs1_1 TP as1 cap_cmim w=3.25u l=3.25u
XCBs1_1 TN bs1 cap_cmim w=3.25u l=3.25u
XCAs1_2 TP as1 cap_cmim w=3.25u l=3.25u
XCBs1_2 TN bs1 cap_cmim w=3.25u l=3.25u
XCAs1_3 TP as1 cap_cmim w=3.25u l=3.25u
XCBs1_3 TN bs1 cap_cmim w=3.25u l=3.25u
XCAs1_4 TP as1 cap_cmim w=3.25u l=3.25u
XCBs1_4 TN bs1 cap_cmim w=3.25u l=3.25u
XCAs1_5 TP as1 cap_cmim w=3.25u l=3.25u
XCBs1_5 TN bs1 cap_cmim w=3.25u l=3.25u
XCAs1_6 TP as1 cap_cmim w=3.25u l=3.25u
XCBs1_6 TN bs1 cap_cmim w=3.25u l=3.25u
XCAs1_7 TP as1 cap_cmim w=3.25u l=3.25u
XCBs1_7 TN bs1 cap_cmim w=3.25u l=3.25u
XMSs1 as1 C4 bs1 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u  $ 8 units
XRAs1 as1 off4 VSS rhigh w=0.5u l=34u
XRBs1 bs1 off4 VSS rhigh w=0.5u l=34u
XCAs2_0 TP as2 cap_cmim w=3.25u l=3.25u
XCBs2_0 TN bs2 cap_cmim w=3.25u l=3.25u
XCAs2_1 TP as2 cap_cmim w=3.25u l=3.25u
XCBs2_1 TN bs2 cap_cmim w=3.25u l=3.25u
XCAs2_2 TP as2 cap_cmim w=3.25u l=3.25u
XCBs2_2 TN bs2 cap_cmim w=3.25u l=3.25u
XCAs2_3 TP as2 cap_cmim w=3.25u l=3.25u
XCBs2_3 TN bs2 cap_cmim w=3.25u l=3.25u
XCAs2_4 TP as2 cap_cmim w=3.25u l=3.25u
XCBs2_4 TN bs2 cap_cmim w=3.25u l=3.25u
XCAs2_5 TP as2 cap_cmim w=3.25u l=3.25u
XCBs2_5 TN bs2 cap_cmim w=3.25u l=3.25u
XCAs2_6 TP as2 cap_cmim w=3.25u l=3.25u
XCBs2_6 TN bs2 cap_cmim w=3.25u l=3.25u
XCAs2_7 TP as2 cap_cmim w=3.25u l=3.25u
XCBs2_7 TN bs2 cap_cmim w=3.25u l=3.25u
XMSs2 as2 C4 bs2 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u  $ 8 units
XRAs2 as2 off4 VSS rhigh w=0.5u l=34u
XRBs2 bs2 off4 VSS rhigh w=0.5u l=34u

* C5, 4 segments of eight units
XCAs3_0 TP as3 cap_cmim w=3.25u l=3.25u
XCBs3_0 TN bs3 cap_cmim w=3.25u l=3.25u
XCAs3_1 TP as3 cap_cmim w=3.25u l=3.25u
XCBs3_1 TN bs3 cap_cmim w=3.25u l=3.25u
XCAs3_2 TP as3 cap_cmim w=3.25u l=3.25u
XCBs3_2 TN bs3 cap_cmim w=3.25u l=3.25u
XCAs3_3 TP as3 cap_cmim w=3.25u l=3.25u
XCBs3_3 TN bs3 cap_cmim w=3.25u l=3.25u
XCAs3_4 TP as3 cap_cmim w=3.25u l=3.25u
XCBs3_4 TN bs3 cap_cmim w=3.25u l=3.25u
XCAs3_5 TP as3 cap_cmim w=3.25u l=3.25u
XCBs3_5 TN bs3 cap_cmim w=3.25u l=3.25u
XCAs3_6 TP as3 cap_cmim w=3.25u l=3.25u
XCBs3_6 TN bs3 cap_cmim w=3.25u l=3.25u
XCAs3_7 TP as3 cap_cmim w=3.25u l=3.25u
XCBs3_7 TN bs3 cap_cmim w=3.25u l=3.25u
XMSs3 as3 C5 bs3 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u  $ 8 units
XRAs3 as3 off5 VSS rhigh w=0.5u l=34u
XRBs3 bs3 off5 VSS rhigh w=0.5u l=34u
XCAs4_0 TP as4 cap_cmim w=3.25u l=3.25u
XCBs4_0 TN bs4 cap_cmim w=3.25u l=3.25u
XCAs4_1 TP as4 cap_cmim w=3.25u l=3.25u
XCBs4_1 TN bs4 cap_cmim w=3.25u l=3.25u
XCAs4_2 TP as4 cap_cmim w=3.25u l=3.25u
XCBs4_2 TN bs4 cap_cmim w=3.25u l=3.25u
XCAs4_3 TP as4 cap_cmim w=3.25u l=3.25u
XCBs4_3 TN bs4 cap_cmim w=3.25u l=3.25u
XCAs4_4 TP as4 cap_cmim w=3.25u l=3.25u
XCBs4_4 TN bs4 cap_cmim w=3.25u l=3.25u
XCAs4_5 TP as4 cap_cmim w=3.25u l=3.25u
XCBs4_5 TN bs4 cap_cmim w=3.25u l=3.25u
XCAs4_6 TP as4 cap_cmim w=3.25u l=3.25u
XCBs4_6 TN bs4 cap_cmim w=3.25u l=3.25u
XCAs4_7 TP as4 cap_cmim w=3.25u l=3.25u
XCBs4_7 TN bs4 cap_cmim w=3.25u l=3.25u
XMSs4 as4 C5 bs4 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u  $ 8 units
XRAs4 as4 off5 VSS rhigh w=0.5u l=34u
XRBs4 bs4 off5 VSS rhigh w=0.5u l=34u
XCAs5_0 TP as5 cap_cmim w=3.25u l=3.25u
XCBs5_0 TN bs5 cap_cmim w=3.25u l=3.25u
XCAs5_1 TP as5 cap_cmim w=3.25u l=3.25u
XCBs5_1 TN bs5 cap_cmim w=3.25u l=3.25u
XCAs5_2 TP as5 cap_cmim w=3.25u l=3.25u
XCBs5_2 TN bs5 cap_cmim w=3.25u l=3.25u
XCAs5_3 TP as5 cap_cmim w=3.25u l=3.25u
XCBs5_3 TN bs5 cap_cmim w=3.25u l=3.25u
XCAs5_4 TP as5 cap_cmim w=3.25u l=3.25u
XCBs5_4 TN bs5 cap_cmim w=3.25u l=3.25u
XCAs5_5 TP as5 cap_cmim w=3.25u l=3.25u
XCBs5_5 TN bs5 cap_cmim w=3.25u l=3.25u
XCAs5_6 TP as5 cap_cmim w=3.25u l=3.25u
XCBs5_6 TN bs5 cap_cmim w=3.25u l=3.25u
XCAs5_7 TP as5 cap_cmim w=3.25u l=3.25u
XCBs5_7 TN bs5 cap_cmim w=3.25u l=3.25u
XMSs5 as5 C5 bs5 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u  $ 8 units
XRAs5 as5 off5 VSS rhigh w=0.5u l=34u
XRBs5 bs5 off5 VSS rhigh w=0.5u l=34u
XCAs6_0 TP as6 cap_cmim w=3.25u l=3.25u
XCBs6_0 TN bs6 cap_cmim w=3.25u l=3.25u
XCAs6_1 TP as6 cap_cmim w=3.25u l=3.25u
XCBs6_1 TN bs6 cap_cmim w=3.25u l=3.25u
XCAs6_2 TP as6 cap_cmim w=3.25u l=3.25u
XCBs6_2 TN bs6 cap_cmim w=3.25u l=3.25u
XCAs6_3 TP as6 cap_cmim w=3.25u l=3.25u
XCBs6_3 TN bs6 cap_cmim w=3.25u l=3.25u
XCAs6_4 TP as6 cap_cmim w=3.25u l=3.25u
XCBs6_4 TN bs6 cap_cmim w=3.25u l=3.25u
XCAs6_5 TP as6 cap_cmim w=3.25u l=3.25u
XCBs6_5 TN bs6 cap_cmim w=3.25u l=3.25u
XCAs6_6 TP as6 cap_cmim w=3.25u l=3.25u
XCBs6_6 TN bs6 cap_cmim w=3.25u l=3.25u
XCAs6_7 TP as6 cap_cmim w=3.25u l=3.25u
XCBs6_7 TN bs6 cap_cmim w=3.25u l=3.25u
XMSs6 as6 C5 bs6 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u  $ 8 units
XRAs6 as6 off5 VSS rhigh w=0.5u l=34u
XRBs6 bs6 off5 VSS rhigh w=0.5u l=34u

* bias inverters
XMIN0 off0 C0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static, only holds the plates
XMIP0 off0 C0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, only holds the plates
XMIN1 off1 C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static, only holds the plates
XMIP1 off1 C1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, only holds the plates
XMIN2 off2 C2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static, only holds the plates
XMIP2 off2 C2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, only holds the plates
XMIN3 off3 C3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static, only holds the plates
XMIP3 off3 C3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, only holds the plates
XMIN4 off4 C4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static, only holds the plates
XMIP4 off4 C4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, only holds the plates
XMIN5 off5 C5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static, only holds the plates
XMIP5 off5 C5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, only holds the plates
.ends dco_coarse
