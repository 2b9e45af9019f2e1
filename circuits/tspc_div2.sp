* tspc_div2: TSPC flip-flop toggling on CK rising
.subckt tspc_div2 CK Q QB VDD VSS

* input stage, transparent while CK is low
XMP1 STACK1 D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ series pair, twice the NMOS
XMP2 X CK STACK1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ series pair
XMN1 X D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum, pulls X low

* precharge stage
XMP3 Y CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharges Y while CK is low
XMN2 Y X STACK2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair, evaluates in under 100 ps
XMN3 STACK2 CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair

* output stage
XMP4 D Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ drives D and the output inverter
XMN4 D CK STACK3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair
XMN5 STACK3 Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair

* output buffers
XMN6 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drives the next TSPC clock
XMP6 Q D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ equal rise and fall
XMN7 QB Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ complement for a differential load
XMP7 QB Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ equal rise and fall
.ends tspc_div2
