* bias_beta: constant-gm reference with start-up, NBIAS, VCM and PTAT outputs
.subckt bias_beta VDD VSS PD NBIAS VCM PTAT

* beta multiplier core
XMN1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ reference diode, 19 uA, L = 2 x min like every CML tail it sets
XMN2 PBIAS NBIAS SOURCE2 VSS sg13_lv_nmos w=8u l=0.26u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u  $ K = 4 copies of XMN1, so gm1 = 1/R
XR1 SOURCE2 VSS VSS rppd w=1u l=22u  $ 5.7 kOhm sets 19 uA at tt
XMP3 NBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ long L for output resistance, Vsg near 0.65 V leaves headroom at 1.14 V
XMP4 PBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches XMP3

* start-up
XMS1 STARTUP PD VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak pull-up, about 1 uA, loses to XMS2 once the core runs
XMS2 STARTUP NBIAS VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirrors 19 uA, pulls STARTUP low when NBIAS is up
XMS3 PBIAS STARTUP NBIAS VSS sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ kicks current from the PMOS diode into NBIAS while STARTUP is high

* power-down
XMI1 PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum inverter, static node
XMI2 PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum inverter, static node
XMD1 NBIAS PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clamps every tail off
XMD2 PBIAS PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ turns the PMOS mirrors off
XMD3 STARTUP PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ keeps the start-up quiet in power-down

* VCM replica
* VCM sits one clock-pair Vgs above a resistor drop, so the CML tail keeps about 0.2 V of V_DS at
* every corner instead of following a fixed divider.
XMP6 VCM PBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 19 uA copy
XMN6 VCM VCM REPLICA VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u  $ about 28 uA/um, the clock pair's density at the crossover
XR6 REPLICA VSS VSS rppd w=0.5u l=24u  $ 12 kOhm, about 0.22 V for the tail
XC6 VCM VSS cap_cmim w=18u l=18u  $ 0.5 pF holds VCM against clock feed-through from the input resistors

* PTAT output
XMP5 PTAT PBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 19 uA copy
XR5 PTAT VSS VSS rppd w=0.5u l=48u  $ 24 kOhm, 0.47 V at 27 C rising 1 mV/K
XC5 PTAT VSS cap_cmim w=26u l=26u  $ 1 pF filters the varactor bias, since its noise goes straight into the DCO

* NBIAS decoupling
XC1 NBIAS VSS cap_cmim w=26u l=26u  $ 1 pF against tail drain kick-back on the shared line
.ends bias_beta
