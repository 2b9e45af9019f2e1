* TDC start gates, self-clear window and EARLY, mostly kit cells
.subckt tdc_ctrl REF DIV RSTB RUN ENL ENH CLRB CLR EARLY VDD VSS

* Start gates of equal delay. REF and DIV sit on the same pin of identical gates, and the
* REF/DIV arbiter never gates a start.
XENL ENL REF RUN CLRB VDD VSS sg13g2_and3_2
XENH ENH DIV RUN CLRBH VDD VSS sg13g2_and3_2

* Conversion window. A DIV edge starts H only within about three delay cells of REF (0.8 ns
* ff, 1.0 ns tt, 1.5 ns ss). The latch is shut while DIV is high, so a late DIV that is still
* high when the clear ends cannot start H then; it reads as no stop (+64). A DIV that did start
* H falls before the clear begins, so the clear needs no hold.
XW2 RW2 REFD VDD VSS sg13g2_dlygate4sd3_1
XW3 RW3 RW2 VDD VSS sg13g2_dlygate4sd3_1
XWOP WOPEN RW3 VDD VSS sg13g2_inv_1
XOPEN OPEN WOPEN DIV RSTB VDD VSS sg13g2_dllrq_1
XCLRBH CLRBH CLRB OPEN VDD VSS sg13g2_and2_2

* REF/DIV arbiter, read 0.35 ns after REF
XARB REF DIV WREF VDD VSS tdc_latch_rise
XREFD REFD REF VDD VSS sg13g2_dlygate4sd3_1
XEARLY WREF REFD CLR EARLY VDD VSS tdc_sample

* Self-clear from 4 to 6 delay cells after REF falls (about 1.4 to 2.1 ns), at least 1 ns
* from both REF edges
XREFB REFB REF VDD VSS sg13g2_inv_1
XD1 R1 REFB VDD VSS sg13g2_dlygate4sd3_1
XD2 R2 R1 VDD VSS sg13g2_dlygate4sd3_1
XD3 R3 R2 VDD VSS sg13g2_dlygate4sd3_1
XD4 R4 R3 VDD VSS sg13g2_dlygate4sd3_1
XD5 R5 R4 VDD VSS sg13g2_dlygate4sd3_1
XD6 R6 R5 VDD VSS sg13g2_dlygate4sd3_1
XR6N R6N R6 VDD VSS sg13g2_inv_1
XWIN WINB R4 R6N VDD VSS sg13g2_nand2_1
XCLRB CLRB WINB RSTB VDD VSS sg13g2_and2_2
XCLR CLR CLRB VDD VSS sg13g2_inv_2
.ends tdc_ctrl
