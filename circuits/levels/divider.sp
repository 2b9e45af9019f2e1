* divider: DCO tank to DIV, divide by 32
.subckt divider TP TN DIV NBIAS VCM VDD VSS

* CML stages, 4 to 2 to 1 GHz
XDIV4 TP TN HALFP HALFN HALFQP HALFQN NBIAS VCM VDD VSS cml_div2
XDIV2 HALFP HALFN QUARTERP QUARTERN QUARTERQP QUARTERQN NBIAS VCM VDD VSS cml_div2

* to CMOS
XCONV QUARTERP QUARTERN CK1G VDD VSS cml2cmos

* TSPC stages, 1 GHz to 125 MHz
XT1 CK1G CK500M CK500MB VDD VSS tspc_div2
XT2 CK500M CK250M CK250MB VDD VSS tspc_div2
XT3 CK250M DIV DIVB VDD VSS tspc_div2

* wire loads
* Estimated at 0.2 fF/um from the floorplan sketch: the CML pairs run 50 um, the CMOS clocks 30 um,
* and DIV 200 um to the TDC arbiter.
CWHP HALFP VSS 10f
CWHN HALFN VSS 10f
CWQP QUARTERP VSS 10f
CWQN QUARTERN VSS 10f
CW1G CK1G VSS 6f
CW500 CK500M VSS 6f
CW250 CK250M VSS 6f
CWDIV DIV VSS 40f
.ends divider
