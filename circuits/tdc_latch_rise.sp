* SR latch of two NAND gates racing rising edges, W high when A rose first
.subckt tdc_latch_rise A B W VDD VSS

* A side
XPA1 WB A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ input widths add up as in the falling latch
XPA2 WB W VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ feedback, minimum
XNA1 WB A na VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair, twice the pull-ups
XNA2 na W VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair with NA1

* B side
XPB1 W B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ mirror of PA1, H sees the L load
XPB2 W WB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ mirror of PA2
XNB1 W B nb VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirror of NA1
XNB2 nb WB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirror of NA2

* dummy sampler input
XPD VDD WB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ equal to the sampler input P1
XND VSS WB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ equal to the sampler input N1
.ends tdc_latch_rise
