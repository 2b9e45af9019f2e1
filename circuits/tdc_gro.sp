* Three-stage gated ring of switched inverter sections, one of the two Vernier rings
.subckt tdc_gro EN RSTB SEC0 SEC1 SEC2 SEC3 SEC4 P1 P2 P3 P1B P2B P3B VDD VSS

* section enables, G = EN and SEC
* group A
XPGNAa GBA EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drivers scale with the group's pass gates
XPGNAb GBA VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNGNAa GBA EN gxA VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ stacked, so wider than the pull-ups
XNGNAb gxA VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPGIA GA GBA VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNGIA GA GBA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* group 0
XPGN0a GB0 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPGN0b GB0 SEC0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNGN0a GB0 EN gx0 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNGN0b gx0 SEC0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPGI0 G0 GB0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNGI0 G0 GB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* group 1
XPGN1a GB1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPGN1b GB1 SEC1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNGN1a GB1 EN gx1 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNGN1b gx1 SEC1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPGI1 G1 GB1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNGI1 G1 GB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* group 2
XPGN2a GB2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPGN2b GB2 SEC2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNGN2a GB2 EN gx2 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNGN2b gx2 SEC2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPGI2 G2 GB2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNGI2 G2 GB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* group 3
XPGN3a GB3 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XPGN3b GB3 SEC3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XNGN3a GB3 EN gx3 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=2
XNGN3b gx3 SEC3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=2
XPGI3 G3 GB3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=2
XNGI3 G3 GB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
* group 4
XPGN4a GB4 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XPGN4b GB4 SEC4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XNGN4a GB4 EN gx4 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=4
XNGN4b gx4 SEC4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u m=4
XPGI4 G4 GB4 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u m=4
XNGI4 G4 GB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4

* Each section is an inverter whose gates reach the ring through pass gates. A disabled
* section parks its gates off and leaves only small junctions on the ring nodes, which
* keeps the unused sections from slowing the ring.
* stage 1, P3 to P1
XNTP1A gp1A GA P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum pass gates, a few ps of RC into the output gates
XPTP1A gp1A GBA P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNTN1A gn1A GA P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPTN1A gn1A GBA P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPF1A gp1A GA VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ parks the output off, minimum
XNF1A gn1A GBA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPO1A P1 gp1A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit drive, p/n 5:3 for even edges
XNO1A P1 gn1A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNTP10 gp10 G0 P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPTP10 gp10 GB0 P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNTN10 gn10 G0 P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPTN10 gn10 GB0 P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPF10 gp10 G0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNF10 gn10 GB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPO10 P1 gp10 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNO10 P1 gn10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNTP11 gp11 G1 P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPTP11 gp11 GB1 P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XNTN11 gn11 G1 P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPTN11 gn11 GB1 P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPF11 gp11 G1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XNF11 gn11 GB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPO11 P1 gp11 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2
XNO11 P1 gn11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XNTP12 gp12 G2 P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPTP12 gp12 GB2 P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XNTN12 gn12 G2 P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPTN12 gn12 GB2 P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPF12 gp12 G2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XNF12 gn12 GB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPO12 P1 gp12 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
XNO12 P1 gn12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XNTP13 gp13 G3 P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPTP13 gp13 GB3 P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XNTN13 gn13 G3 P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPTN13 gn13 GB3 P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPF13 gp13 G3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XNF13 gn13 GB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPO13 P1 gp13 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
XNO13 P1 gn13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XNTP14 gp14 G4 P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPTP14 gp14 GB4 P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XNTN14 gn14 G4 P3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPTN14 gn14 GB4 P3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPF14 gp14 G4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XNF14 gn14 GB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPO14 P1 gp14 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
XNO14 P1 gn14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16

* stage 2, P1 to P2
XNTP2A gp2A GA P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPTP2A gp2A GBA P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNTN2A gn2A GA P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPTN2A gn2A GBA P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPF2A gp2A GA VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNF2A gn2A GBA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPO2A P2 gp2A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNO2A P2 gn2A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNTP20 gp20 G0 P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPTP20 gp20 GB0 P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNTN20 gn20 G0 P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPTN20 gn20 GB0 P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPF20 gp20 G0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNF20 gn20 GB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPO20 P2 gp20 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNO20 P2 gn20 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNTP21 gp21 G1 P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPTP21 gp21 GB1 P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XNTN21 gn21 G1 P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPTN21 gn21 GB1 P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPF21 gp21 G1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XNF21 gn21 GB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPO21 P2 gp21 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2
XNO21 P2 gn21 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XNTP22 gp22 G2 P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPTP22 gp22 GB2 P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XNTN22 gn22 G2 P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPTN22 gn22 GB2 P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPF22 gp22 G2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XNF22 gn22 GB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPO22 P2 gp22 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
XNO22 P2 gn22 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XNTP23 gp23 G3 P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPTP23 gp23 GB3 P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XNTN23 gn23 G3 P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPTN23 gn23 GB3 P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPF23 gp23 G3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XNF23 gn23 GB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPO23 P2 gp23 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
XNO23 P2 gn23 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XNTP24 gp24 G4 P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPTP24 gp24 GB4 P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XNTN24 gn24 G4 P1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPTN24 gn24 GB4 P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPF24 gp24 G4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XNF24 gn24 GB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPO24 P2 gp24 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
XNO24 P2 gn24 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16

* stage 3, P2 to P3
XNTP3A gp3A GA P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPTP3A gp3A GBA P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNTN3A gn3A GA P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPTN3A gn3A GBA P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPF3A gp3A GA VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNF3A gn3A GBA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPO3A P3 gp3A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNO3A P3 gn3A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNTP30 gp30 G0 P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPTP30 gp30 GB0 P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNTN30 gn30 G0 P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPTN30 gn30 GB0 P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPF30 gp30 G0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNF30 gn30 GB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPO30 P3 gp30 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNO30 P3 gn30 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNTP31 gp31 G1 P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPTP31 gp31 GB1 P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XNTN31 gn31 G1 P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPTN31 gn31 GB1 P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPF31 gp31 G1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XNF31 gn31 GB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XPO31 P3 gp31 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2
XNO31 P3 gn31 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XNTP32 gp32 G2 P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPTP32 gp32 GB2 P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XNTN32 gn32 G2 P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPTN32 gn32 GB2 P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPF32 gp32 G2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XNF32 gn32 GB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XPO32 P3 gp32 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4
XNO32 P3 gn32 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XNTP33 gp33 G3 P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPTP33 gp33 GB3 P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XNTN33 gn33 G3 P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPTN33 gn33 GB3 P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPF33 gp33 G3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XNF33 gn33 GB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XPO33 P3 gp33 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8
XNO33 P3 gn33 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XNTP34 gp34 G4 P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPTP34 gp34 GB4 P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XNTN34 gn34 G4 P2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPTN34 gn34 GB4 P2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPF34 gp34 G4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XNF34 gn34 GB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16
XPO34 P3 gp34 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16
XNO34 P3 gn34 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16

* keepers, on only while the ring is stopped, so a node caught mid-swing settles to a rail
XPKF1 KB1 P1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, the keeper must not load the ring
XNKF1 KB1 P1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPKE1 kp1 EN VDD VDD sg13_lv_pmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, so reset overrides the keeper
XPKB1 P1 KB1 kp1 VDD sg13_lv_pmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNKB1 P1 KB1 kn1 VSS sg13_lv_nmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNKE1 kn1 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPKF2 KB2 P2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNKF2 KB2 P2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPKE2 kp2 EN VDD VDD sg13_lv_pmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPKB2 P2 KB2 kp2 VDD sg13_lv_pmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNKB2 P2 KB2 kn2 VSS sg13_lv_nmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNKE2 kn2 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPKF3 KB3 P3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNKF3 KB3 P3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPKE3 kp3 EN VDD VDD sg13_lv_pmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPKB3 P3 KB3 kp3 VDD sg13_lv_pmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNKB3 P3 KB3 kn3 VSS sg13_lv_nmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNKE3 kn3 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPENB ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives six keeper gates
XNENB ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* complements for the arbiters that pair unlike edges, on both rings so that both carry one load
XPTB1 P1B P1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 15 ps into six arbiter inputs and 10 um of wire
XNTB1 P1B P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPTB2 P2B P2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNTB2 P2B P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPTB3 P3B P3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNTB3 P3B P3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reset to P1 P2 P3 = 1 0 1, so the first event is P1 falling
XPRB RST RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one gate load
XNRB RST RSTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPR1 P1 RSTB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets the node within the 0.7 ns reset window, over the keeper
XNR2 P2 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPR3 P3 RSTB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends tdc_gro
