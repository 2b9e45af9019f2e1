* Gated three-stage ring of switched sections for the Vernier TDC
.subckt tdc_gro EN SEC0 SEC1 SEC2 SEC3 SEC4 P1 P2 P3 P1B P2B P3B VDD VSS

* section enables
XPS0 SECB0 SEC0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
XNS0 SECB0 SEC0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ enable inverter, static, minimum
XPS1 SECB1 SEC1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ enable inverter, static, minimum
XNS1 SECB1 SEC1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ enable inverter, static, minimum
XPS2 SECB2 SEC2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ enable inverter, static, minimum
XNS2 SECB2 SEC2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ enable inverter, static, minimum
XPS3 SECB3 SEC3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ enable inverter, static, minimum
XNS3 SECB3 SEC3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ enable inverter, static, minimum
XPS4 SECB4 SEC4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ enable inverter, static, minimum
XNS4 SECB4 SEC4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ enable inverter, static, minimum

* Stage 1 alone takes EN. It holds P1 high while stopped, so the ring rests at
* P1 P2 P3 = 1 0 1 and starts with P1 falling. The other footers are always on
* and keep the three stage delays equal.
XNF1 FOOT1 EN VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries all 32 sections, a few ps of drop
XNF2 FOOT2 VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ footer, carries up to 32 sections with a few mV of drop
XNF3 FOOT3 VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ footer, carries up to 32 sections with a few mV of drop
XPR1 P1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ reset pull-up
XPR2 P2 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off, matches the junction of PR1
XPR3 P3 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ reset pull-up, matched on every stage

* stage 1, P3 to P1
XPA1 P1 P3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ always-on section
XNA1 P1 P3 FOOT1 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ always-on section, P:N set for equal rise and fall
XPI10 P1 P3 p10 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ input next to the output, enable outside
XPE10 p10 SECB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit enable, as wide as the input
XNI10 P1 P3 n10 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ unit input, P:N set for equal rise and fall
XNE10 n10 SEC0 FOOT1 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ unit enable, as wide as the input
XPI11 P1 P3 p11 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 $ unit input, P:N set for equal rise and fall
XPE11 p11 SECB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 $ unit enable, as wide as the input
XNI11 P1 P3 n11 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2 $ unit input, P:N set for equal rise and fall
XNE11 n11 SEC1 FOOT1 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2 $ unit enable, as wide as the input
XPI12 P1 P3 p12 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4 $ unit input, P:N set for equal rise and fall
XPE12 p12 SECB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4 $ unit enable, as wide as the input
XNI12 P1 P3 n12 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4 $ unit input, P:N set for equal rise and fall
XNE12 n12 SEC2 FOOT1 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4 $ unit enable, as wide as the input
XPI13 P1 P3 p13 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8 $ unit input, P:N set for equal rise and fall
XPE13 p13 SECB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8 $ unit enable, as wide as the input
XNI13 P1 P3 n13 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8 $ unit input, P:N set for equal rise and fall
XNE13 n13 SEC3 FOOT1 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8 $ unit enable, as wide as the input
XPI14 P1 P3 p14 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16 $ unit input, P:N set for equal rise and fall
XPE14 p14 SECB4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16 $ unit enable, as wide as the input
XNI14 P1 P3 n14 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=16 $ unit input, P:N set for equal rise and fall
XNE14 n14 SEC4 FOOT1 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=16 $ unit enable, as wide as the input

* stage 2, P1 to P2
XPA2 P2 P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ always-on section, same as one unit
XNA2 P2 P1 FOOT2 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ always-on section, P:N set for equal rise and fall
XPI20 P2 P1 p20 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit input, P:N set for equal rise and fall
XPE20 p20 SECB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit enable, as wide as the input
XNI20 P2 P1 n20 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ unit input, P:N set for equal rise and fall
XNE20 n20 SEC0 FOOT2 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ unit enable, as wide as the input
XPI21 P2 P1 p21 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 $ unit input, P:N set for equal rise and fall
XPE21 p21 SECB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 $ unit enable, as wide as the input
XNI21 P2 P1 n21 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2 $ unit input, P:N set for equal rise and fall
XNE21 n21 SEC1 FOOT2 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2 $ unit enable, as wide as the input
XPI22 P2 P1 p22 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4 $ unit input, P:N set for equal rise and fall
XPE22 p22 SECB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4 $ unit enable, as wide as the input
XNI22 P2 P1 n22 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4 $ unit input, P:N set for equal rise and fall
XNE22 n22 SEC2 FOOT2 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4 $ unit enable, as wide as the input
XPI23 P2 P1 p23 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8 $ unit input, P:N set for equal rise and fall
XPE23 p23 SECB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8 $ unit enable, as wide as the input
XNI23 P2 P1 n23 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8 $ unit input, P:N set for equal rise and fall
XNE23 n23 SEC3 FOOT2 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8 $ unit enable, as wide as the input
XPI24 P2 P1 p24 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16 $ unit input, P:N set for equal rise and fall
XPE24 p24 SECB4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16 $ unit enable, as wide as the input
XNI24 P2 P1 n24 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=16 $ unit input, P:N set for equal rise and fall
XNE24 n24 SEC4 FOOT2 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=16 $ unit enable, as wide as the input

* stage 3, P2 to P3
XPA3 P3 P2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ always-on section, same as one unit
XNA3 P3 P2 FOOT3 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ always-on section, P:N set for equal rise and fall
XPI30 P3 P2 p30 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit input, P:N set for equal rise and fall
XPE30 p30 SECB0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit enable, as wide as the input
XNI30 P3 P2 n30 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ unit input, P:N set for equal rise and fall
XNE30 n30 SEC0 FOOT3 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ unit enable, as wide as the input
XPI31 P3 P2 p31 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 $ unit input, P:N set for equal rise and fall
XPE31 p31 SECB1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 $ unit enable, as wide as the input
XNI31 P3 P2 n31 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2 $ unit input, P:N set for equal rise and fall
XNE31 n31 SEC1 FOOT3 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=2 $ unit enable, as wide as the input
XPI32 P3 P2 p32 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4 $ unit input, P:N set for equal rise and fall
XPE32 p32 SECB2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4 $ unit enable, as wide as the input
XNI32 P3 P2 n32 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4 $ unit input, P:N set for equal rise and fall
XNE32 n32 SEC2 FOOT3 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=4 $ unit enable, as wide as the input
XPI33 P3 P2 p33 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8 $ unit input, P:N set for equal rise and fall
XPE33 p33 SECB3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8 $ unit enable, as wide as the input
XNI33 P3 P2 n33 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8 $ unit input, P:N set for equal rise and fall
XNE33 n33 SEC3 FOOT3 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=8 $ unit enable, as wide as the input
XPI34 P3 P2 p34 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16 $ unit input, P:N set for equal rise and fall
XPE34 p34 SECB4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16 $ unit enable, as wide as the input
XNI34 P3 P2 n34 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=16 $ unit input, P:N set for equal rise and fall
XNE34 n34 SEC4 FOOT3 VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u m=16 $ unit enable, as wide as the input

* complements
XPC1 P1B P1 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ six latch inputs and a clock gate on the H side
XNC1 P1B P1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ complement, half of the PMOS
XPC2 P2B P2 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ complement, 46 ps behind its node on H
XNC2 P2B P2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ complement, half of the PMOS
XPC3 P3B P3 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ complement, 46 ps behind its node on H
XNC3 P3B P3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ complement, half of the PMOS
.ends tdc_gro
