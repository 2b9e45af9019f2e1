* DCO core, complementary cross-coupled pair on an enable switch
.subckt dco_core VDD VSS TP TN EN

* cross-coupled pairs
* There is no tail current source, because a tail would take the headroom the pairs need at ss, where
* 1.14 V must still carry about 3 mA for 0.8 V of swing. The current is set by the pair widths.
XMN1 TP TN tail VSS sg13_lv_nmos w=96u l=0.26u ng=48 ad=18.2p as=18.8p pd=114u ps=119u  $ twice the minimum length against flicker upconversion
XMN2 TN TP tail VSS sg13_lv_nmos w=96u l=0.26u ng=48 ad=18.2p as=18.8p pd=114u ps=119u  $ matches XMN1
XMP1 TP TN VDD VDD sg13_lv_pmos w=96u l=0.13u ng=48 ad=18.2p as=18.8p pd=114u ps=119u  $ minimum length for headroom at ss, PMOS flicker is lower
XMP2 TN TP VDD VDD sg13_lv_pmos w=96u l=0.13u ng=48 ad=18.2p as=18.8p pd=114u ps=119u  $ matches XMP1

* enable switch
XMS tail EN VSS VSS sg13_lv_nmos w=240u l=0.13u ng=48 ad=45.6p as=47.1p pd=258u ps=269u  $ 2.8 ohm on, about 15 mV drop at 5 mA
.ends dco_core
