* DCO core, complementary cross-coupled pair on an enable switch
.subckt dco_core VDD VSS TP TN EN

* cross-coupled pairs
* There is no tail current source, because a tail would take the headroom the pairs need at ss, where
* 1.14 V must still carry about 3 mA for 0.8 V of swing. The current is set by the pair widths.
* Both pairs are sized for a small-signal margin above 2 at ss and 125 C in the lowest band with every
* load on the tank. The NMOS length is 0.2 um, not twice the minimum: at 0.26 um the pairs reached only
* 2.05 for the capacitance that gives 2.24 at 0.2 um, and every fF here lowers the top band.
XMN1 TP TN tail VSS sg13_lv_nmos w=140u l=0.2u ng=56 ad=26.5p as=27.4p pd=166u ps=174u  $ 1.5 x min length against flicker upconversion, margin 2.2 at ss 125 C
XMN2 TN TP tail VSS sg13_lv_nmos w=140u l=0.2u ng=56 ad=26.5p as=27.4p pd=166u ps=174u  $ matches XMN1
XMP1 TP TN VDD VDD sg13_lv_pmos w=140u l=0.13u ng=56 ad=26.5p as=27.4p pd=166u ps=174u  $ minimum length for headroom at ss, PMOS flicker is lower
XMP2 TN TP VDD VDD sg13_lv_pmos w=140u l=0.13u ng=56 ad=26.5p as=27.4p pd=166u ps=174u  $ matches XMP1

* enable switch
XMS tail EN VSS VSS sg13_lv_nmos w=240u l=0.13u ng=48 ad=45.6p as=47.1p pd=258u ps=269u  $ 2.8 ohm on, about 20 mV drop at 7 mA
.ends dco_core
