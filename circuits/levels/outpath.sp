* Output path from the tank to CLK_OUT, full or half rate by SEL
.subckt outpath TP TN SEL OUTP OUTN NBIAS VCM VDD VSS

* estimated wire loads
* 0.2 fF/um from the floorplan sketch: 150 um from the tank, 50 um from the divider, 25 um into the buffer.
CWTP TP VSS 30f
CWTN TN VSS 30f
CWHP HALFP VSS 10f
CWHN HALFN VSS 10f
CWMP MUXP VSS 5f
CWMN MUXN VSS 5f

* full-rate coupling
* The tank sits near VDD/2, so the mux pair is re-biased to VCM like every CML clock input.
XCP TP IP4 cap_cmim w=10u l=10u  $ 150 fF, keeps about 80 % of the tank swing on the mux gate
XCN TN IN4 cap_cmim w=10u l=10u  $ matches XCP
XRP IP4 VCM VSS rppd w=0.5u l=19u  $ 10 kOhm, high-pass corner near 100 MHz
XRN IN4 VCM VSS rppd w=0.5u l=19u  $ matches XRP

* half-rate divider
XDIV TP TN HALFP HALFN HALFBP HALFBN NBIAS VCM VDD VSS cml_div2

* select and drive
XMUX IP4 IN4 HALFP HALFN SEL MUXP MUXN NBIAS VDD VSS out_mux
XBUF MUXP MUXN OUTP OUTN NBIAS VDD VSS cml_buf

.ends outpath
