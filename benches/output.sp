farlocksynth output path, full-rate then half-rate clock into the line load

.include circuits/levels/outpath.sp
.include circuits/out_mux.sp
.include circuits/cml_buf.sp
.include circuits/cml_div2.sp
.include circuits/bias_beta.sp

.option method=trap

* supplies
* The output path has a supply of its own so that its power is measured alone.
VDDOUT vddout 0 {vdd}
VDDA vdda 0 {vdd}

* tank drive
* Sine per side at VDD/2, 0.8 V differential peak, behind 150 ohm, about the tank's
* parallel resistance per side at Q = 10.
VTP tank_source_p 0 sin({vdd/2} 0.4 4g)
VTN tank_source_n 0 sin({vdd/2} -0.4 4g)
RTP tank_source_p tp 150
RTN tank_source_n tn 150

* mode and power-down bits
* SEL rises at 6 ns, the measurement windows are 3-6 ns (full rate) and 10-16 ns (half rate).
VSELIN sel_bit 0 pwl(0 0 6n 0 6.05n {vdd})
VPDIN pd_bit 0 0
XSELDRV sel sel_bit vdda 0 sg13g2_buf_1
XPDDRV pd pd_bit vdda 0 sg13g2_buf_1

* bias
XBIAS vdda 0 pd nbias vcm ptat bias_beta

* output path
XOUT tp tn sel outp outn nbias vcm vddout 0 outpath

* line load
XLOADP outp 0 cap_cmim w=12.9u l=12.9u  $ 0.25 pF
XLOADN outn 0 cap_cmim w=12.9u l=12.9u  $ 0.25 pF

.control
save v(outp) v(outn) v(sel) v(vddout) i(vddout) v(tp) v(tn)
tran 2p 16n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata output_wave.txt v(outp) v(outn) v(sel) v(vddout) i(vddout)
.endc

.end
