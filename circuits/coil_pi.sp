* Tank coil, differential pi model of the off-cell inductor
.subckt coil_pi TP TN VSS

* series branch, split at the floating centre tap
* 1.2 nH with Q = 10 at 4 GHz and 27 C gives 3.02 ohm in all. The metal's tc1 moves Q to 13.5 at -40 C
* and 7.2 at 125 C, which alone pulls the tank down about 0.7 % over the range.
L1 TP tap_p 0.6n  $ half of 1.2 nH, the largest coil the fine gain allows
R1 tap_p center 1.508 tc1=3.9e-3  $ Q = 10 at 4 GHz, metal tc
R2 center tap_n 1.508 tc1=3.9e-3
L2 tap_n TN 0.6n

* winding to substrate
C1 TP VSS 20f  $ estimate for a 150 um octagon over field oxide
C2 TN VSS 20f
.ends coil_pi
