* TDC start flip-flops, run enables, self-clear window and EARLY, mostly kit cells
.subckt tdc_ctrl REF DIV RSTB LF9 LF12 DONE ENL ENH LSTART CLRB EARLY VDD VSS

* Start paths of equal delay: identical flip-flops with REF and DIV on the clock pin, then
* identical AND gates. The DIV window closes at L event 9, so a late DIV never starts H and
* reads LATE. A DIV edge after the clear but ahead of REF does start H, and that conversion
* reads EARLY from the arbiter. An edge, never a level, starts a ring, so a DIV still high
* when the clear ends cannot start the next conversion.
XSL LSTART REF VDD CLRB VDD VSS sg13g2_dfrbpq_1
XSH HSTART DIV LF9B CLRB VDD VSS sg13g2_dfrbpq_1
XLF9B LF9B LF9 VDD VSS sg13g2_inv_1

* run enables, L also stops at L event 12 when H never started
XDONEB RUNH DONE VDD VSS sg13g2_inv_1
XHSB HSTARTB HSTART VDD VSS sg13g2_inv_1
XLSTOP LSTOP LF12 HSTARTB VDD VSS sg13g2_and2_1
XRUNL RUNL DONE LSTOP VDD VSS sg13g2_nor2_1
XENL ENL LSTART RUNL VDD VSS sg13g2_and2_2
XENH ENH HSTART RUNH VDD VSS sg13g2_and2_2

* REF/DIV arbiter, read 0.35 ns after REF
XARB REF DIV DIVFIRST REFFIRST VDD VSS tdc_arb
XREFD REFD REF VDD VSS sg13g2_dlygate4sd3_1
XEARLY DIVFIRST REFD CLRB EARLY VDD VSS tdc_flop

* Self-clear from 4 to 6 delay cells after REF falls (about 1.4 to 2.1 ns), well after the
* logic has captured the word and before the next REF edge
XREFB REFB REF VDD VSS sg13g2_inv_1
XD1 R1 REFB VDD VSS sg13g2_dlygate4sd3_1
XD2 R2 R1 VDD VSS sg13g2_dlygate4sd3_1
XD3 R3 R2 VDD VSS sg13g2_dlygate4sd3_1
XD4 R4 R3 VDD VSS sg13g2_dlygate4sd3_1
XD5 R5 R4 VDD VSS sg13g2_dlygate4sd3_1
XD6 R6 R5 VDD VSS sg13g2_dlygate4sd3_1
XR6N R6N R6 VDD VSS sg13g2_inv_1
XWINB CLRWINB R4 R6N VDD VSS sg13g2_nand2_1
XCLRB CLRB CLRWINB RSTB VDD VSS sg13g2_and2_2
.ends tdc_ctrl
