* Rising-edge SR arbiter (NAND latch) between one L and one H ring node, with its flag
.subckt tdc_arbiter A B P CLRB Q WA VDD VSS

* latch, A side
XPA1 QA A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, a ring node drives up to twelve arbiters
XPA2 QA QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNA1 QA A na VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ input next to the output, 2:1 over the pull-ups for a fast flip
XNA2 na QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* latch, B side, a mirror of the A side so both ring nodes see one load
XPB1 QB B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPB2 QB QA VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNB1 QB B nb VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNB2 nb QA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* outputs, high while that side holds
XPWA WA QA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ light, equal loads on QA and QB
XNWA WA QA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPWB WB QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNWB WB QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Flag, precharged by CLRB and discharged when the sample pulse P finds B holding the latch.
* P comes about 130 ps after the H edge. Clocking a flip-flop from the latch itself would also
* fire when the L pulse ends first, long before any real H win.
XPFP FN CLRB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ precharge, minimum
XNFP FN P fx VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ discharge well within the 60 ps pulse
XNFW fx WB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPFK FN Q VDD VDD sg13_lv_pmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long keeper, loses to the discharge
XPFQ Q FN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the raw word and the select gates
XNFQ Q FN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends tdc_arbiter
