* Falling-edge SR arbiter (NOR latch) between one L and one H ring node, with its flag
.subckt tdc_arbiter_fall A B P CLRB Q VDD VSS

* latch, A side
XPA1 QA A pa VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked pull-up next to the output, 2:1 over the pull-downs
XPA2 pa QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNA1 QA A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, input load close to the rising arbiter's
XNA2 QA QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* latch, B side, a mirror of the A side
XPB1 QB B pb VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPB2 pb QA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNB1 QB B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNB2 QB QA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* QB is high while B holds and gates the flag directly, QA carries a matching dummy gate
XNDUM VSS QA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same gate load as the flag's NFW on QB

* Flag, precharged by CLRB and discharged when the sample pulse P finds B holding the latch.
* P comes about 130 ps after the H edge. Clocking a flip-flop from the latch itself would also
* fire when the L pulse ends first, long before any real H win.
XPFP FN CLRB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ precharge, minimum
XNFP FN P fx VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ discharge well within the 60 ps pulse
XNFW fx QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPFK FN Q VDD VDD sg13_lv_pmos w=0.15u l=0.4u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long keeper, loses to the discharge
XPFQ Q FN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the raw word and the select gates
XNFQ Q FN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends tdc_arbiter_fall
