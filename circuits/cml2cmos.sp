* cml2cmos: 1 GHz CML to rail-to-rail clock
.subckt cml2cmos IP IN O VDD VSS

* input coupling
XCP IP AP cap_cmim w=8u l=8u  $ 96 fF, five times the inverter's Miller input
XCN IN AN cap_cmim w=8u l=8u  $ 96 fF

* self-biased inverters
* Each inverter sits at its own trip point through the feedback resistor, so the duty cycle
* does not depend on the CML common mode or on the N/P ratio.
XMN1P BP AP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gain near 8 at the trip point, about 60 uA standing
XMP1P BP AP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ trip point near VDD/2
XRFP AP BP VSS rhigh w=0.5u l=37u  $ 120 kOhm, input corner near 100 MHz after Miller
XMN1N BN AN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as the P side
XMP1N BN AN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as the P side
XRFN AN BN VSS rhigh w=0.5u l=37u  $ as the P side

* restoring inverters
XMN2P CP BP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ first full-rail stage
XMP2P CP BP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ balanced edges
XMN2N CN BN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as the P side
XMP2N CN BN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as the P side

* cross-coupled keepers
* They pull CP and CN to cross at mid-rail, which removes most of the skew between the two sides.
XMN3P CN CP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ a third of the main inverter, so it corrects without latching
XMP3P CN CP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ a third of the main inverter
XMN3N CP CN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as the P side
XMP3N CP CN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as the P side

* output driver and its twin
XMN4 O CN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives the first TSPC clock and 50 um of wire
XMP4 O CN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ equal rise and fall
XMN5 OB CP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ dummy, loads CP like CN
XMP5 OB CP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ dummy
CWOB OB VSS 10f  $ dummy's share of the output load
.ends cml2cmos
