* SR latch of two NOR gates racing falling edges, W high when A fell first
.subckt tdc_latch_fall A B W VDD VSS

* A side
XPA1 pa A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ ring load, equal to the rising latch
XPA2 W WB pa VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair with PA1
XNA1 W A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, twelve of these on every L node
XNA2 W WB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ feedback, minimum

* B side
XPB1 pb B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirror of PA1, H sees the L load
XPB2 WB W pb VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirror of PA2
XNB1 WB B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ mirror of NA1
XNB2 WB W VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ mirror of NA2

* Dummy of the sampler input on WB, so both outputs carry the same load and the
* latch has no built-in preference
XPD VDD WB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ equal to the sampler input P1
XND VSS WB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ equal to the sampler input N1
.ends tdc_latch_fall
