* DCO coarse bank, differential switched cap_cmim cells
.subckt dco_coarse TP TN C0 C1 C2 C3 C4 C5 VDD VSS

* fixed capacitance
XCF TP TN cap_cmim w=13.6u l=13.6u  $ 283 fF, puts the all-off band near 4.3 GHz at ff and -40 C with the larger core and every tank load

* plate bias
* An off cell's plates follow the tank almost fully. Biased at VDD they reached 1.83 V against the
* grounded gate at ff and -40 C, above the 1.65 V that the kit's process specification allows a
* thin-oxide device. Each plate now sits at 0.6 VDD on its own divider, between about 0.1 V and 1.4 V.
* The divider's parallel resistance is scaled to the plate, so every cell recharges with a time
* constant near 2.5 ns when its bit turns off. On the 110 kohm of the first cut a segment took about
* 14 ns, and its switch turned on in every negative half cycle until the plates had risen.

* switched cells
* Every cell is built of 16 fF unit capacitors, so the bits and the segments ratio exactly. An off
* cell's plates sit on dividers fed from the inverted bit. An on cell's plates are pulled to ground by
* two small switches, so a bit that turns on settles within a few cycles.

* C0, 1 unit
XCA0_0 TP a0 cap_cmim w=3.25u l=3.25u  $ unit, about 6 fF differential when in (10 MHz at 4 GHz)
XCB0_0 TN b0 cap_cmim w=3.25u l=3.25u
XMS0 a0 C0 b0 VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u  $ 6 um a unit, 115 ohm against the unit's 8 fF gives Q near 45
XRA0 a0 off0 VSS rhigh w=0.5u l=68u  $ 220 kohm, with XRGA0 0.6 VDD and 130 kohm for the unit's 19 fF of plate
XRGA0 a0 VSS VSS rhigh w=0.5u l=102u  $ 330 kohm
XRB0 b0 off0 VSS rhigh w=0.5u l=68u
XRGB0 b0 VSS VSS rhigh w=0.5u l=102u
XMDA0 a0 C0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, about 4 kohm on, 0.5 ns against a segment's 128 fF
XMDB0 b0 C0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* C1, 2 units
XCA1_0 TP a1 cap_cmim w=3.25u l=3.25u
XCB1_0 TN b1 cap_cmim w=3.25u l=3.25u
XCA1_1 TP a1 cap_cmim w=3.25u l=3.25u
XCB1_1 TN b1 cap_cmim w=3.25u l=3.25u
XMS1 a1 C1 b1 VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
XRA1 a1 off1 VSS rhigh w=0.5u l=34u
XRGA1 a1 VSS VSS rhigh w=0.5u l=51u
XRB1 b1 off1 VSS rhigh w=0.5u l=34u
XRGB1 b1 VSS VSS rhigh w=0.5u l=51u
XMDA1 a1 C1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDB1 b1 C1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* C2, 4 units
XCA2_0 TP a2 cap_cmim w=3.25u l=3.25u
XCB2_0 TN b2 cap_cmim w=3.25u l=3.25u
XCA2_1 TP a2 cap_cmim w=3.25u l=3.25u
XCB2_1 TN b2 cap_cmim w=3.25u l=3.25u
XCA2_2 TP a2 cap_cmim w=3.25u l=3.25u
XCB2_2 TN b2 cap_cmim w=3.25u l=3.25u
XCA2_3 TP a2 cap_cmim w=3.25u l=3.25u
XCB2_3 TN b2 cap_cmim w=3.25u l=3.25u
XMS2 a2 C2 b2 VSS sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27u ps=33.6u
XRA2 a2 off2 VSS rhigh w=0.5u l=17u
XRGA2 a2 VSS VSS rhigh w=0.5u l=25.4u
XRB2 b2 off2 VSS rhigh w=0.5u l=17u
XRGB2 b2 VSS VSS rhigh w=0.5u l=25.4u
XMDA2 a2 C2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDB2 b2 C2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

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
XMSs0 as0 C3 bs0 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u
XRAs0 as0 off3 VSS rhigh w=0.5u l=8.5u  $ 27.5 kohm, with XRGAs0 16.5 kohm for a segment's 150 fF of plate
XRGAs0 as0 VSS VSS rhigh w=0.5u l=12.7u  $ 41 kohm
XRBs0 bs0 off3 VSS rhigh w=0.5u l=8.5u
XRGBs0 bs0 VSS VSS rhigh w=0.5u l=12.7u
XMDAs0 as0 C3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDBs0 bs0 C3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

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
XMSs1 as1 C4 bs1 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u
XRAs1 as1 off4 VSS rhigh w=0.5u l=8.5u
XRGAs1 as1 VSS VSS rhigh w=0.5u l=12.7u
XRBs1 bs1 off4 VSS rhigh w=0.5u l=8.5u
XRGBs1 bs1 VSS VSS rhigh w=0.5u l=12.7u
XMDAs1 as1 C4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDBs1 bs1 C4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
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
XMSs2 as2 C4 bs2 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u
XRAs2 as2 off4 VSS rhigh w=0.5u l=8.5u
XRGAs2 as2 VSS VSS rhigh w=0.5u l=12.7u
XRBs2 bs2 off4 VSS rhigh w=0.5u l=8.5u
XRGBs2 bs2 VSS VSS rhigh w=0.5u l=12.7u
XMDAs2 as2 C4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDBs2 bs2 C4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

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
XMSs3 as3 C5 bs3 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u
XRAs3 as3 off5 VSS rhigh w=0.5u l=8.5u
XRGAs3 as3 VSS VSS rhigh w=0.5u l=12.7u
XRBs3 bs3 off5 VSS rhigh w=0.5u l=8.5u
XRGBs3 bs3 VSS VSS rhigh w=0.5u l=12.7u
XMDAs3 as3 C5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDBs3 bs3 C5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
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
XMSs4 as4 C5 bs4 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u
XRAs4 as4 off5 VSS rhigh w=0.5u l=8.5u
XRGAs4 as4 VSS VSS rhigh w=0.5u l=12.7u
XRBs4 bs4 off5 VSS rhigh w=0.5u l=8.5u
XRGBs4 bs4 VSS VSS rhigh w=0.5u l=12.7u
XMDAs4 as4 C5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDBs4 bs4 C5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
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
XMSs5 as5 C5 bs5 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u
XRAs5 as5 off5 VSS rhigh w=0.5u l=8.5u
XRGAs5 as5 VSS VSS rhigh w=0.5u l=12.7u
XRBs5 bs5 off5 VSS rhigh w=0.5u l=8.5u
XRGBs5 bs5 VSS VSS rhigh w=0.5u l=12.7u
XMDAs5 as5 C5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDBs5 bs5 C5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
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
XMSs6 as6 C5 bs6 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10p pd=54.1u ps=60.7u
XRAs6 as6 off5 VSS rhigh w=0.5u l=8.5u
XRGAs6 as6 VSS VSS rhigh w=0.5u l=12.7u
XRBs6 bs6 off5 VSS rhigh w=0.5u l=8.5u
XRGBs6 bs6 VSS VSS rhigh w=0.5u l=12.7u
XMDAs6 as6 C5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMDBs6 bs6 C5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* plate drivers
* Each inverter puts VDD on its cell's dividers for a 0 and ground for a 1. All the dividers together
* draw about 0.3 mA with every bit at 0, and nothing with every bit at 1.
XMIN0 off0 C0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ the plates' own pull-downs do the work
XMIP0 off0 C0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, 1 um per segment charges it in well under the plates' 2.5 ns
XMIN1 off1 C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP1 off1 C1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN2 off2 C2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP2 off2 C2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN3 off3 C3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP3 off3 C3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIN4 off4 C4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP4 off4 C4 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMIN5 off5 C5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP5 off5 C5 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u  $ four segments, 0.3 mA at the edge
.ends dco_coarse
