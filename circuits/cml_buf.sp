* CML output buffer into the clock output lines
.subckt cml_buf IP IN OP ON NBIAS VDD VSS

* loads
XRP VDD ON VSS rppd w=4u l=1.74u  $ 130 ohm, 6.8 mA steers up to 0.88 V per side, 39 ps with the 0.25 pF line
XRN VDD OP VSS rppd w=4u l=1.74u  $ matches XRP

* input pair
XM1 ON IP TAIL VSS sg13_lv_nmos w=6u l=0.13u m=8 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 48 um, low V_GS on the 0.9 V input common mode leaves tail headroom
XM2 OP IN TAIL VSS sg13_lv_nmos w=6u l=0.13u m=8 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ matches XM1

* tail
XM3 TAIL NBIAS VSS VSS sg13_lv_nmos w=10u l=0.26u m=56 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 280 x the 20 uA bias diode (6.8 mA at tt), 2 x Lmin like it

.ends cml_buf
