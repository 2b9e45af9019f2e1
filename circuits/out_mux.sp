* Output mode select, full rate (IP IN) or half rate (IP2 IN2)
.subckt out_mux IP IN IP2 IN2 SEL OP ON NBIAS VDD VSS

* shared loads
XRP VDD ON VSS rppd w=2u l=1.42u  $ 220 ohm, 0.56 V per side at 2.6 mA, enough to steer cml_buf fully
XRN VDD OP VSS rppd w=2u l=1.42u  $ matches XRP

* full-rate pair, on with SEL low
XMA1 ON IP TAILA VSS sg13_lv_nmos w=4u l=0.13u m=6 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 24 um, wider only slows the 4 GHz output node
XMA2 OP IN TAILA VSS sg13_lv_nmos w=4u l=0.13u m=6 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches XMA1
XMSA TAILA SELB SINKA VSS sg13_lv_nmos w=5u l=0.13u m=4 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 20 um switch, about 10 mV at 2.6 mA
XMPA TAILA SELB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ small, only sets the idle tail to VDD
XMTA SINKA NBIAS VSS VSS sg13_lv_nmos w=10u l=0.26u m=24 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 120 x the 20 uA bias diode, 2 x Lmin like it

* half-rate pair, on with SEL high
XMB1 ON IP2 TAILB VSS sg13_lv_nmos w=4u l=0.13u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 16 um, the divider output sits above VCM
XMB2 OP IN2 TAILB VSS sg13_lv_nmos w=4u l=0.13u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches XMB1
XMSB TAILB SELD SINKB VSS sg13_lv_nmos w=5u l=0.13u m=4 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ as XMSA
XMPB TAILB SELD VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as XMPA
XMTB SINKB NBIAS VSS VSS sg13_lv_nmos w=10u l=0.26u m=24 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ as XMTA

* half-rate feed-through cancellation
* The half-rate divider keeps running in full-rate mode, and the idle pair's C_GD put its 2.0 GHz
* on the output 35 dB below the carrier, which moves every other 4.0 GHz edge. Each dummy crosses
* to the opposite output with two gate overlaps, as much as one pair device has.
XMXB1 OP IP2 OP VSS sg13_lv_nmos w=4u l=0.13u m=2 ad=0.68p as=0.68p pd=4.34u ps=4.34u  $ 8 um, fingers share diffusion
XMXB2 ON IN2 ON VSS sg13_lv_nmos w=4u l=0.13u m=2 ad=0.68p as=0.68p pd=4.34u ps=4.34u  $ matches XMXB1

* select inverters
* The idle pair is cut off by a series switch and its tail gate stays on NBIAS. Steering the
* tail gate to ground instead pulled the shared NBIAS down 7 % at every mode change.
XMIP1 SELB SEL VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, minimum
XMIN1 SELB SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static, minimum
XMIP2 SELD SELB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static, minimum
XMIN2 SELD SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static, minimum

.ends out_mux
