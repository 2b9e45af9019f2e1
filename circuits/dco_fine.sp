* DCO fine bank, binary inversion-mode MOS varactors
.subckt dco_fine TP TN F0 F1 F2 F3 F4 F5 F6 F7 VDD VSS

* varactors
* The TP and TN halves of a bit share their source-drain node, where the differential currents
* cancel and the driver only sees the common mode. A bit at 1 pulls that node low, which inverts the
* channels and adds capacitance.
XVP0 sd0 TP sd0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ smallest device the kit allows, 0.19 fF differential a unit (near 240 kHz at 4 GHz)
XVN0 sd0 TN sd0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP1 sd1 TP sd1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 2 units
XVN1 sd1 TN sd1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP2 sd2 TP sd2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 4 units
XVN2 sd2 TN sd2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP3 sd3 TP sd3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 8 units
XVN3 sd3 TN sd3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP4 sd4 TP sd4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 16 units
XVN4 sd4 TN sd4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP5 sd5 TP sd5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 32 units
XVN5 sd5 TN sd5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP6 sd6 TP sd6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 64 units
XVN6 sd6 TN sd6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP7 sd7 TP sd7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=128 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 128 units
XVN7 sd7 TN sd7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=128 rfmode=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* source-drain drivers
* Every sd node carries at least 65 fF, so that its edge takes 300 ps or more (10 to 90 %) at ff and
* -40 C. A faster edge on the source-drain of the rfmode=1 varactor sets off a runaway in its
* non-quasi-static channel that trap cannot step through at -40 C, and the transient stops on a time
* step too small. The varactors load F5 to F7 enough, and F0 to F4 get hold caps.
XMDN0 sd0 F0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static node, minimum inverter
XMDP0 sd0 F0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static node, minimum inverter
XMDN1 sd1 F1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static node, minimum inverter
XMDP1 sd1 F1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static node, minimum inverter
XMDN2 sd2 F2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static node, minimum inverter
XMDP2 sd2 F2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static node, minimum inverter
XMDN3 sd3 F3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static node, minimum inverter
XMDP3 sd3 F3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static node, minimum inverter
XMDN4 sd4 F4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static node, minimum inverter
XMDP4 sd4 F4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static node, minimum inverter
XMDN5 sd5 F5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static node, minimum inverter
XMDP5 sd5 F5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static node, minimum inverter
XMDN6 sd6 F6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static node, minimum inverter
XMDP6 sd6 F6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static node, minimum inverter
XMDN7 sd7 F7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static node, minimum inverter
XMDP7 sd7 F7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static node, minimum inverter

* hold caps
XCH0 sd0 VSS cap_cmim w=6.15u l=6.15u  $ 57 fF
XCH1 sd1 VSS cap_cmim w=6.15u l=6.15u
XCH2 sd2 VSS cap_cmim w=6.15u l=6.15u
XCH3 sd3 VSS cap_cmim w=6.15u l=6.15u
XCH4 sd4 VSS cap_cmim w=4.45u l=4.45u  $ 30 fF, 16 units already give about 29 fF

* wire loads
* Estimated at 0.2 fF/um from the floorplan sketch: each sd strap crosses the 20 um between the tank
* lines and runs 10 um to its inverter, and the straps of F5 to F7 run another 10, 20 and 30 um along
* their unit rows.
CW0 sd0 VSS 6f
CW1 sd1 VSS 6f
CW2 sd2 VSS 6f
CW3 sd3 VSS 6f
CW4 sd4 VSS 6f
CW5 sd5 VSS 8f
CW6 sd6 VSS 10f
CW7 sd7 VSS 12f
.ends dco_fine
