* cml_div2: static CML divide-by-two, AC-coupled clock inputs
* QP/QN come from the slave latch and QBP/QBN from the master, a quarter output cycle earlier.
.subckt cml_div2 IP IN QP QN QBP QBN NBIAS VCM VDD VSS

* input coupling
* The DCO tank sits near VDD/2, too low for a clock pair stacked on a tail, so the clock is
* re-biased to VCM here. The coupling caps' bottom plates face the source.
XCP IP CKP cap_cmim w=10u l=10u  $ 150 fF, ten times the clock-pair gate
XCN IN CKN cap_cmim w=10u l=10u  $ 150 fF, ten times the clock-pair gate
XRP CKP VCM VSS rppd w=0.5u l=19u  $ 10 kOhm, corner near 100 MHz
XRN CKN VCM VSS rppd w=0.5u l=19u  $ 10 kOhm, corner near 100 MHz

* master latch, tracks while CKP is high
XMMT TAILM NBIAS VSS VSS sg13_lv_nmos w=70u l=0.26u ng=14 ad=11.9p as=13.6p pd=74.8u ps=85.4u  $ 35 x the bias diode, about 0.75 mA
XMMC1 TRACKM CKP TAILM VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u  $ wide for low Vgs at the crossover, which sets the tail V_DS
XMMC2 HOLDM CKN TAILM VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u  $ matches XMMC1
XMMD1 QBN QN TRACKM VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u  $ Vov near 0.15 V, so 0.45 V of swing steers fully (6 um stalled at a third of the swing)
XMMD2 QBP QP TRACKM VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u  $ feedback from the slave closes the toggle
XMML1 QBN QBP HOLDM VSS sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.08p as=5.1p pd=26.7u ps=33.4u  $ twice the data pair, because at 12 um the balanced state survived at 2 GHz and the stage never toggled
XMML2 QBP QBN HOLDM VSS sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.08p as=5.1p pd=26.7u ps=33.4u  $ matches XMML1
XRMP VDD QBP VSS rppd w=2u l=4.4u  $ 600 Ohm, 0.45 V swing and a 30 ps node
XRMN VDD QBN VSS rppd w=2u l=4.4u  $ 600 Ohm

* slave latch, tracks while CKN is high
XMST TAILS NBIAS VSS VSS sg13_lv_nmos w=70u l=0.26u ng=14 ad=11.9p as=13.6p pd=74.8u ps=85.4u  $ as the master
XMSC1 TRACKS CKN TAILS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u  $ as the master
XMSC2 HOLDS CKP TAILS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u  $ as the master
XMSD1 QN QBP TRACKS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u  $ as the master
XMSD2 QP QBN TRACKS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u  $ as the master
XMSL1 QN QP HOLDS VSS sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.08p as=5.1p pd=26.7u ps=33.4u  $ as the master
XMSL2 QP QN HOLDS VSS sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.08p as=5.1p pd=26.7u ps=33.4u  $ as the master
XRSP VDD QP VSS rppd w=2u l=4.4u  $ 600 Ohm
* XRSN is 1 % long so a mismatch-free simulation leaves the balanced state and toggles
* without an initial condition. The 4 mV offset it adds is far below real mismatch.
XRSN VDD QN VSS rppd w=2u l=4.45u  $ 606 Ohm

* internal wiring
* Estimated wire load, 0.2 fF/um from the floorplan sketch (about 25 um a net).
CWMP QBP VSS 5f
CWMN QBN VSS 5f
CWSP QP VSS 5f
CWSN QN VSS 5f
.ends cml_div2
