* TDC start, stop and self-reset, kit cells
.subckt tdc_ctrl REF DIV RSTB WREF DA DB TOUT ENL ENH STOPB CLRB REFP VDD VSS

* Start and freeze of the rings. STOP takes the two halves of DONE ahead of their OR gate,
* and the ring enables get double drive, to freeze within six H events of the first win.
XSTOP STOPB DA DB TOUT VDD VSS sg13g2_nor3_1
XENL ENL WREF STOPB VDD VSS sg13g2_and2_2
XENH ENH WREF DIV STOPB VDD VSS sg13g2_and3_2

* EARLY sample pulse, about 140 ps wide, well after the REF/DIV latch has settled
XREFD REFD REF VDD VSS sg13g2_dlygate4sd1_1
XREFE REFE REFD VDD VSS sg13g2_dlygate4sd1_1
XREFN REFN REFE VDD VSS sg13g2_inv_1
XREFP REFP REFD REFN VDD VSS sg13g2_and2_1

* Self-reset while REF is low, from 4 to 6 delay cells after the falling edge (about 1.4 to
* 2.1 ns at tt). The window stays more than 1 ns from both REF edges at ss and at ff.
XREFB REFB REF VDD VSS sg13g2_inv_1
XD1 R1 REFB VDD VSS sg13g2_dlygate4sd3_1
XD2 R2 R1 VDD VSS sg13g2_dlygate4sd3_1
XD3 R3 R2 VDD VSS sg13g2_dlygate4sd3_1
XD4 R4 R3 VDD VSS sg13g2_dlygate4sd3_1
XD5 R5 R4 VDD VSS sg13g2_dlygate4sd3_1
XD6 R6 R5 VDD VSS sg13g2_dlygate4sd3_1
XR6N R6N R6 VDD VSS sg13g2_inv_1
XWIN WINB R4 R6N VDD VSS sg13g2_nand2_1
XCLR CLRB WINB RSTB VDD VSS sg13g2_and2_1
.ends tdc_ctrl
