* DCO temperature varactor on the PTAT bias
.subckt dco_tc TP TN PTAT VDD VSS

* varactor pair
* Gates on the filtered PTAT, channels on the tank, so each channel inverts near the bottom of its
* side's swing. A rising PTAT and a falling threshold both widen that part of the cycle, which adds
* capacitance and takes out the corners' positive drift. With the channel on PTAT instead, the two
* effects cancelled and the varactor did almost nothing.
XVP TP bias TP VSS sg13_lv_nmos w=10u l=0.5u ng=10 rfmode=1 ad=1.9p as=2.2p pd=13.8u ps=16.4u  $ 5 um2, sized from the measured drift at ss and ff
XVN TN bias TN VSS sg13_lv_nmos w=10u l=0.5u ng=10 rfmode=1 ad=1.9p as=2.2p pd=13.8u ps=16.4u  $ matches XVP

* bias filter
* Keeps the tank's second-harmonic common-mode current off the shared PTAT line.
XRF PTAT bias VSS rppd w=1u l=40u  $ 10 kohm
XCF bias VSS cap_cmim w=10u l=10u  $ 150 fF, 100 MHz corner with XRF
.ends dco_tc
