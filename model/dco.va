// LC DCO and /32 divider, behavioural (OpenVAF, continuous time only)

`include "constants.vams"
`include "disciplines.vams"

module dco_div(C0, C1, C2, C3, C4, C5, F0, F1, F2, F3, F4, F5, F6, F7, TEMP, START, SHIFT, DIV, FREQ,
               INTERVAL, Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, VDD, VSS);
  input C0, C1, C2, C3, C4, C5, F0, F1, F2, F3, F4, F5, F6, F7, TEMP, START, SHIFT;
  output DIV, FREQ, INTERVAL, Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7;
  inout VDD, VSS;
  electrical C0, C1, C2, C3, C4, C5, F0, F1, F2, F3, F4, F5, F6, F7, TEMP, START, SHIFT, DIV, FREQ;
  electrical INTERVAL;
  electrical Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, VDD, VSS;
  electrical terr;

  // tank and loop constants
  parameter real l_tank = 1.2e-9 from (0:inf);
  parameter real kf = 200e3 from (0:inf);
  parameter real f_kf = 4.0e9 from (0:inf);
  parameter real c_tc = 0.0;
  parameter real f_ref = 125e6 from (0:inf);
  parameter integer ratio = 32 from [1:inf);
  parameter real div_delay = 0.0;
  parameter real div_edge = 10e-12 from (0:inf);
  parameter real bit_width = 0.02 from (0:inf);
  parameter real t_cold = -40.0;
  parameter real t_mid = 27.0;
  parameter real t_hot = 125.0;

  // TDC seen from the REF edge: first REF rising crossing, fitted step and offset, range in codes,
  // EARLY window, and the width of a code transition in codes
  parameter real ref_edge = 0.0;
  parameter real tdc_step = 8e-12 from (0:inf);
  parameter real tdc_offset = 0.0;
  parameter real tdc_codes = 64.0 from (0:inf);
  parameter real early_window = 1e-9 from (0:inf);
  parameter real code_width = 0.002 from (0:inf);

  // Measured TDC transfer: tdc_knots points of code against REF-to-DIV interval, intervals rising.
  // OpenVAF takes no arrays, so each point is a pair of scalars. With no points the line is used.
  parameter integer tdc_knots = 0 from [0:96];
  parameter real tdc_x00 = 0.0, tdc_c00 = 0.0;
  parameter real tdc_x01 = 0.0, tdc_c01 = 0.0;
  parameter real tdc_x02 = 0.0, tdc_c02 = 0.0;
  parameter real tdc_x03 = 0.0, tdc_c03 = 0.0;
  parameter real tdc_x04 = 0.0, tdc_c04 = 0.0;
  parameter real tdc_x05 = 0.0, tdc_c05 = 0.0;
  parameter real tdc_x06 = 0.0, tdc_c06 = 0.0;
  parameter real tdc_x07 = 0.0, tdc_c07 = 0.0;
  parameter real tdc_x08 = 0.0, tdc_c08 = 0.0;
  parameter real tdc_x09 = 0.0, tdc_c09 = 0.0;
  parameter real tdc_x10 = 0.0, tdc_c10 = 0.0;
  parameter real tdc_x11 = 0.0, tdc_c11 = 0.0;
  parameter real tdc_x12 = 0.0, tdc_c12 = 0.0;
  parameter real tdc_x13 = 0.0, tdc_c13 = 0.0;
  parameter real tdc_x14 = 0.0, tdc_c14 = 0.0;
  parameter real tdc_x15 = 0.0, tdc_c15 = 0.0;
  parameter real tdc_x16 = 0.0, tdc_c16 = 0.0;
  parameter real tdc_x17 = 0.0, tdc_c17 = 0.0;
  parameter real tdc_x18 = 0.0, tdc_c18 = 0.0;
  parameter real tdc_x19 = 0.0, tdc_c19 = 0.0;
  parameter real tdc_x20 = 0.0, tdc_c20 = 0.0;
  parameter real tdc_x21 = 0.0, tdc_c21 = 0.0;
  parameter real tdc_x22 = 0.0, tdc_c22 = 0.0;
  parameter real tdc_x23 = 0.0, tdc_c23 = 0.0;
  parameter real tdc_x24 = 0.0, tdc_c24 = 0.0;
  parameter real tdc_x25 = 0.0, tdc_c25 = 0.0;
  parameter real tdc_x26 = 0.0, tdc_c26 = 0.0;
  parameter real tdc_x27 = 0.0, tdc_c27 = 0.0;
  parameter real tdc_x28 = 0.0, tdc_c28 = 0.0;
  parameter real tdc_x29 = 0.0, tdc_c29 = 0.0;
  parameter real tdc_x30 = 0.0, tdc_c30 = 0.0;
  parameter real tdc_x31 = 0.0, tdc_c31 = 0.0;
  parameter real tdc_x32 = 0.0, tdc_c32 = 0.0;
  parameter real tdc_x33 = 0.0, tdc_c33 = 0.0;
  parameter real tdc_x34 = 0.0, tdc_c34 = 0.0;
  parameter real tdc_x35 = 0.0, tdc_c35 = 0.0;
  parameter real tdc_x36 = 0.0, tdc_c36 = 0.0;
  parameter real tdc_x37 = 0.0, tdc_c37 = 0.0;
  parameter real tdc_x38 = 0.0, tdc_c38 = 0.0;
  parameter real tdc_x39 = 0.0, tdc_c39 = 0.0;
  parameter real tdc_x40 = 0.0, tdc_c40 = 0.0;
  parameter real tdc_x41 = 0.0, tdc_c41 = 0.0;
  parameter real tdc_x42 = 0.0, tdc_c42 = 0.0;
  parameter real tdc_x43 = 0.0, tdc_c43 = 0.0;
  parameter real tdc_x44 = 0.0, tdc_c44 = 0.0;
  parameter real tdc_x45 = 0.0, tdc_c45 = 0.0;
  parameter real tdc_x46 = 0.0, tdc_c46 = 0.0;
  parameter real tdc_x47 = 0.0, tdc_c47 = 0.0;
  parameter real tdc_x48 = 0.0, tdc_c48 = 0.0;
  parameter real tdc_x49 = 0.0, tdc_c49 = 0.0;
  parameter real tdc_x50 = 0.0, tdc_c50 = 0.0;
  parameter real tdc_x51 = 0.0, tdc_c51 = 0.0;
  parameter real tdc_x52 = 0.0, tdc_c52 = 0.0;
  parameter real tdc_x53 = 0.0, tdc_c53 = 0.0;
  parameter real tdc_x54 = 0.0, tdc_c54 = 0.0;
  parameter real tdc_x55 = 0.0, tdc_c55 = 0.0;
  parameter real tdc_x56 = 0.0, tdc_c56 = 0.0;
  parameter real tdc_x57 = 0.0, tdc_c57 = 0.0;
  parameter real tdc_x58 = 0.0, tdc_c58 = 0.0;
  parameter real tdc_x59 = 0.0, tdc_c59 = 0.0;
  parameter real tdc_x60 = 0.0, tdc_c60 = 0.0;
  parameter real tdc_x61 = 0.0, tdc_c61 = 0.0;
  parameter real tdc_x62 = 0.0, tdc_c62 = 0.0;
  parameter real tdc_x63 = 0.0, tdc_c63 = 0.0;
  parameter real tdc_x64 = 0.0, tdc_c64 = 0.0;
  parameter real tdc_x65 = 0.0, tdc_c65 = 0.0;
  parameter real tdc_x66 = 0.0, tdc_c66 = 0.0;
  parameter real tdc_x67 = 0.0, tdc_c67 = 0.0;
  parameter real tdc_x68 = 0.0, tdc_c68 = 0.0;
  parameter real tdc_x69 = 0.0, tdc_c69 = 0.0;
  parameter real tdc_x70 = 0.0, tdc_c70 = 0.0;
  parameter real tdc_x71 = 0.0, tdc_c71 = 0.0;
  parameter real tdc_x72 = 0.0, tdc_c72 = 0.0;
  parameter real tdc_x73 = 0.0, tdc_c73 = 0.0;
  parameter real tdc_x74 = 0.0, tdc_c74 = 0.0;
  parameter real tdc_x75 = 0.0, tdc_c75 = 0.0;
  parameter real tdc_x76 = 0.0, tdc_c76 = 0.0;
  parameter real tdc_x77 = 0.0, tdc_c77 = 0.0;
  parameter real tdc_x78 = 0.0, tdc_c78 = 0.0;
  parameter real tdc_x79 = 0.0, tdc_c79 = 0.0;
  parameter real tdc_x80 = 0.0, tdc_c80 = 0.0;
  parameter real tdc_x81 = 0.0, tdc_c81 = 0.0;
  parameter real tdc_x82 = 0.0, tdc_c82 = 0.0;
  parameter real tdc_x83 = 0.0, tdc_c83 = 0.0;
  parameter real tdc_x84 = 0.0, tdc_c84 = 0.0;
  parameter real tdc_x85 = 0.0, tdc_c85 = 0.0;
  parameter real tdc_x86 = 0.0, tdc_c86 = 0.0;
  parameter real tdc_x87 = 0.0, tdc_c87 = 0.0;
  parameter real tdc_x88 = 0.0, tdc_c88 = 0.0;
  parameter real tdc_x89 = 0.0, tdc_c89 = 0.0;
  parameter real tdc_x90 = 0.0, tdc_c90 = 0.0;
  parameter real tdc_x91 = 0.0, tdc_c91 = 0.0;
  parameter real tdc_x92 = 0.0, tdc_c92 = 0.0;
  parameter real tdc_x93 = 0.0, tdc_c93 = 0.0;
  parameter real tdc_x94 = 0.0, tdc_c94 = 0.0;
  parameter real tdc_x95 = 0.0, tdc_c95 = 0.0;

  // band table at -40, 27 and 125 C, capacitance with every fine bit off
  parameter real cb00_cold = 1.04960e-12;
  parameter real cb00_mid = 1.04960e-12;
  parameter real cb00_hot = 1.04960e-12;
  parameter real cb01_cold = 1.05750e-12;
  parameter real cb01_mid = 1.05750e-12;
  parameter real cb01_hot = 1.05750e-12;
  parameter real cb02_cold = 1.06540e-12;
  parameter real cb02_mid = 1.06540e-12;
  parameter real cb02_hot = 1.06540e-12;
  parameter real cb03_cold = 1.07330e-12;
  parameter real cb03_mid = 1.07330e-12;
  parameter real cb03_hot = 1.07330e-12;
  parameter real cb04_cold = 1.08120e-12;
  parameter real cb04_mid = 1.08120e-12;
  parameter real cb04_hot = 1.08120e-12;
  parameter real cb05_cold = 1.08910e-12;
  parameter real cb05_mid = 1.08910e-12;
  parameter real cb05_hot = 1.08910e-12;
  parameter real cb06_cold = 1.09700e-12;
  parameter real cb06_mid = 1.09700e-12;
  parameter real cb06_hot = 1.09700e-12;
  parameter real cb07_cold = 1.10490e-12;
  parameter real cb07_mid = 1.10490e-12;
  parameter real cb07_hot = 1.10490e-12;
  parameter real cb08_cold = 1.11280e-12;
  parameter real cb08_mid = 1.11280e-12;
  parameter real cb08_hot = 1.11280e-12;
  parameter real cb09_cold = 1.12070e-12;
  parameter real cb09_mid = 1.12070e-12;
  parameter real cb09_hot = 1.12070e-12;
  parameter real cb10_cold = 1.12860e-12;
  parameter real cb10_mid = 1.12860e-12;
  parameter real cb10_hot = 1.12860e-12;
  parameter real cb11_cold = 1.13650e-12;
  parameter real cb11_mid = 1.13650e-12;
  parameter real cb11_hot = 1.13650e-12;
  parameter real cb12_cold = 1.14440e-12;
  parameter real cb12_mid = 1.14440e-12;
  parameter real cb12_hot = 1.14440e-12;
  parameter real cb13_cold = 1.15230e-12;
  parameter real cb13_mid = 1.15230e-12;
  parameter real cb13_hot = 1.15230e-12;
  parameter real cb14_cold = 1.16020e-12;
  parameter real cb14_mid = 1.16020e-12;
  parameter real cb14_hot = 1.16020e-12;
  parameter real cb15_cold = 1.16810e-12;
  parameter real cb15_mid = 1.16810e-12;
  parameter real cb15_hot = 1.16810e-12;
  parameter real cb16_cold = 1.17600e-12;
  parameter real cb16_mid = 1.17600e-12;
  parameter real cb16_hot = 1.17600e-12;
  parameter real cb17_cold = 1.18390e-12;
  parameter real cb17_mid = 1.18390e-12;
  parameter real cb17_hot = 1.18390e-12;
  parameter real cb18_cold = 1.19180e-12;
  parameter real cb18_mid = 1.19180e-12;
  parameter real cb18_hot = 1.19180e-12;
  parameter real cb19_cold = 1.19970e-12;
  parameter real cb19_mid = 1.19970e-12;
  parameter real cb19_hot = 1.19970e-12;
  parameter real cb20_cold = 1.20760e-12;
  parameter real cb20_mid = 1.20760e-12;
  parameter real cb20_hot = 1.20760e-12;
  parameter real cb21_cold = 1.21550e-12;
  parameter real cb21_mid = 1.21550e-12;
  parameter real cb21_hot = 1.21550e-12;
  parameter real cb22_cold = 1.22340e-12;
  parameter real cb22_mid = 1.22340e-12;
  parameter real cb22_hot = 1.22340e-12;
  parameter real cb23_cold = 1.23130e-12;
  parameter real cb23_mid = 1.23130e-12;
  parameter real cb23_hot = 1.23130e-12;
  parameter real cb24_cold = 1.23920e-12;
  parameter real cb24_mid = 1.23920e-12;
  parameter real cb24_hot = 1.23920e-12;
  parameter real cb25_cold = 1.24710e-12;
  parameter real cb25_mid = 1.24710e-12;
  parameter real cb25_hot = 1.24710e-12;
  parameter real cb26_cold = 1.25500e-12;
  parameter real cb26_mid = 1.25500e-12;
  parameter real cb26_hot = 1.25500e-12;
  parameter real cb27_cold = 1.26290e-12;
  parameter real cb27_mid = 1.26290e-12;
  parameter real cb27_hot = 1.26290e-12;
  parameter real cb28_cold = 1.27080e-12;
  parameter real cb28_mid = 1.27080e-12;
  parameter real cb28_hot = 1.27080e-12;
  parameter real cb29_cold = 1.27870e-12;
  parameter real cb29_mid = 1.27870e-12;
  parameter real cb29_hot = 1.27870e-12;
  parameter real cb30_cold = 1.28660e-12;
  parameter real cb30_mid = 1.28660e-12;
  parameter real cb30_hot = 1.28660e-12;
  parameter real cb31_cold = 1.29450e-12;
  parameter real cb31_mid = 1.29450e-12;
  parameter real cb31_hot = 1.29450e-12;
  parameter real cb32_cold = 1.30240e-12;
  parameter real cb32_mid = 1.30240e-12;
  parameter real cb32_hot = 1.30240e-12;
  parameter real cb33_cold = 1.31030e-12;
  parameter real cb33_mid = 1.31030e-12;
  parameter real cb33_hot = 1.31030e-12;
  parameter real cb34_cold = 1.31820e-12;
  parameter real cb34_mid = 1.31820e-12;
  parameter real cb34_hot = 1.31820e-12;
  parameter real cb35_cold = 1.32610e-12;
  parameter real cb35_mid = 1.32610e-12;
  parameter real cb35_hot = 1.32610e-12;
  parameter real cb36_cold = 1.33400e-12;
  parameter real cb36_mid = 1.33400e-12;
  parameter real cb36_hot = 1.33400e-12;
  parameter real cb37_cold = 1.34190e-12;
  parameter real cb37_mid = 1.34190e-12;
  parameter real cb37_hot = 1.34190e-12;
  parameter real cb38_cold = 1.34980e-12;
  parameter real cb38_mid = 1.34980e-12;
  parameter real cb38_hot = 1.34980e-12;
  parameter real cb39_cold = 1.35770e-12;
  parameter real cb39_mid = 1.35770e-12;
  parameter real cb39_hot = 1.35770e-12;
  parameter real cb40_cold = 1.36560e-12;
  parameter real cb40_mid = 1.36560e-12;
  parameter real cb40_hot = 1.36560e-12;
  parameter real cb41_cold = 1.37350e-12;
  parameter real cb41_mid = 1.37350e-12;
  parameter real cb41_hot = 1.37350e-12;
  parameter real cb42_cold = 1.38140e-12;
  parameter real cb42_mid = 1.38140e-12;
  parameter real cb42_hot = 1.38140e-12;
  parameter real cb43_cold = 1.38930e-12;
  parameter real cb43_mid = 1.38930e-12;
  parameter real cb43_hot = 1.38930e-12;
  parameter real cb44_cold = 1.39720e-12;
  parameter real cb44_mid = 1.39720e-12;
  parameter real cb44_hot = 1.39720e-12;
  parameter real cb45_cold = 1.40510e-12;
  parameter real cb45_mid = 1.40510e-12;
  parameter real cb45_hot = 1.40510e-12;
  parameter real cb46_cold = 1.41300e-12;
  parameter real cb46_mid = 1.41300e-12;
  parameter real cb46_hot = 1.41300e-12;
  parameter real cb47_cold = 1.42090e-12;
  parameter real cb47_mid = 1.42090e-12;
  parameter real cb47_hot = 1.42090e-12;
  parameter real cb48_cold = 1.42880e-12;
  parameter real cb48_mid = 1.42880e-12;
  parameter real cb48_hot = 1.42880e-12;
  parameter real cb49_cold = 1.43670e-12;
  parameter real cb49_mid = 1.43670e-12;
  parameter real cb49_hot = 1.43670e-12;
  parameter real cb50_cold = 1.44460e-12;
  parameter real cb50_mid = 1.44460e-12;
  parameter real cb50_hot = 1.44460e-12;
  parameter real cb51_cold = 1.45250e-12;
  parameter real cb51_mid = 1.45250e-12;
  parameter real cb51_hot = 1.45250e-12;
  parameter real cb52_cold = 1.46040e-12;
  parameter real cb52_mid = 1.46040e-12;
  parameter real cb52_hot = 1.46040e-12;
  parameter real cb53_cold = 1.46830e-12;
  parameter real cb53_mid = 1.46830e-12;
  parameter real cb53_hot = 1.46830e-12;
  parameter real cb54_cold = 1.47620e-12;
  parameter real cb54_mid = 1.47620e-12;
  parameter real cb54_hot = 1.47620e-12;
  parameter real cb55_cold = 1.48410e-12;
  parameter real cb55_mid = 1.48410e-12;
  parameter real cb55_hot = 1.48410e-12;
  parameter real cb56_cold = 1.49200e-12;
  parameter real cb56_mid = 1.49200e-12;
  parameter real cb56_hot = 1.49200e-12;
  parameter real cb57_cold = 1.49990e-12;
  parameter real cb57_mid = 1.49990e-12;
  parameter real cb57_hot = 1.49990e-12;
  parameter real cb58_cold = 1.50780e-12;
  parameter real cb58_mid = 1.50780e-12;
  parameter real cb58_hot = 1.50780e-12;
  parameter real cb59_cold = 1.51570e-12;
  parameter real cb59_mid = 1.51570e-12;
  parameter real cb59_hot = 1.51570e-12;
  parameter real cb60_cold = 1.52360e-12;
  parameter real cb60_mid = 1.52360e-12;
  parameter real cb60_hot = 1.52360e-12;
  parameter real cb61_cold = 1.53150e-12;
  parameter real cb61_mid = 1.53150e-12;
  parameter real cb61_hot = 1.53150e-12;
  parameter real cb62_cold = 1.53940e-12;
  parameter real cb62_mid = 1.53940e-12;
  parameter real cb62_hot = 1.53940e-12;
  parameter real cb63_cold = 1.54730e-12;
  parameter real cb63_mid = 1.54730e-12;
  parameter real cb63_hot = 1.54730e-12;

  real interval, lag, steps, early, late, inside, positive, bit_gain, period;
  real vdd, vth, band_cap, cold, mid, hot, share, fine, c_mid, c_f, c_total, freq, phase, gain;
  integer band;

  analog begin
    vdd = V(VDD, VSS);
    vth = 0.5 * vdd;

    // coarse index
    band = 0;
    if (V(C0, VSS) > vth) band = band + 1;
    if (V(C1, VSS) > vth) band = band + 2;
    if (V(C2, VSS) > vth) band = band + 4;
    if (V(C3, VSS) > vth) band = band + 8;
    if (V(C4, VSS) > vth) band = band + 16;
    if (V(C5, VSS) > vth) band = band + 32;

    case (band)
      0: begin cold = cb00_cold; mid = cb00_mid; hot = cb00_hot; end
      1: begin cold = cb01_cold; mid = cb01_mid; hot = cb01_hot; end
      2: begin cold = cb02_cold; mid = cb02_mid; hot = cb02_hot; end
      3: begin cold = cb03_cold; mid = cb03_mid; hot = cb03_hot; end
      4: begin cold = cb04_cold; mid = cb04_mid; hot = cb04_hot; end
      5: begin cold = cb05_cold; mid = cb05_mid; hot = cb05_hot; end
      6: begin cold = cb06_cold; mid = cb06_mid; hot = cb06_hot; end
      7: begin cold = cb07_cold; mid = cb07_mid; hot = cb07_hot; end
      8: begin cold = cb08_cold; mid = cb08_mid; hot = cb08_hot; end
      9: begin cold = cb09_cold; mid = cb09_mid; hot = cb09_hot; end
      10: begin cold = cb10_cold; mid = cb10_mid; hot = cb10_hot; end
      11: begin cold = cb11_cold; mid = cb11_mid; hot = cb11_hot; end
      12: begin cold = cb12_cold; mid = cb12_mid; hot = cb12_hot; end
      13: begin cold = cb13_cold; mid = cb13_mid; hot = cb13_hot; end
      14: begin cold = cb14_cold; mid = cb14_mid; hot = cb14_hot; end
      15: begin cold = cb15_cold; mid = cb15_mid; hot = cb15_hot; end
      16: begin cold = cb16_cold; mid = cb16_mid; hot = cb16_hot; end
      17: begin cold = cb17_cold; mid = cb17_mid; hot = cb17_hot; end
      18: begin cold = cb18_cold; mid = cb18_mid; hot = cb18_hot; end
      19: begin cold = cb19_cold; mid = cb19_mid; hot = cb19_hot; end
      20: begin cold = cb20_cold; mid = cb20_mid; hot = cb20_hot; end
      21: begin cold = cb21_cold; mid = cb21_mid; hot = cb21_hot; end
      22: begin cold = cb22_cold; mid = cb22_mid; hot = cb22_hot; end
      23: begin cold = cb23_cold; mid = cb23_mid; hot = cb23_hot; end
      24: begin cold = cb24_cold; mid = cb24_mid; hot = cb24_hot; end
      25: begin cold = cb25_cold; mid = cb25_mid; hot = cb25_hot; end
      26: begin cold = cb26_cold; mid = cb26_mid; hot = cb26_hot; end
      27: begin cold = cb27_cold; mid = cb27_mid; hot = cb27_hot; end
      28: begin cold = cb28_cold; mid = cb28_mid; hot = cb28_hot; end
      29: begin cold = cb29_cold; mid = cb29_mid; hot = cb29_hot; end
      30: begin cold = cb30_cold; mid = cb30_mid; hot = cb30_hot; end
      31: begin cold = cb31_cold; mid = cb31_mid; hot = cb31_hot; end
      32: begin cold = cb32_cold; mid = cb32_mid; hot = cb32_hot; end
      33: begin cold = cb33_cold; mid = cb33_mid; hot = cb33_hot; end
      34: begin cold = cb34_cold; mid = cb34_mid; hot = cb34_hot; end
      35: begin cold = cb35_cold; mid = cb35_mid; hot = cb35_hot; end
      36: begin cold = cb36_cold; mid = cb36_mid; hot = cb36_hot; end
      37: begin cold = cb37_cold; mid = cb37_mid; hot = cb37_hot; end
      38: begin cold = cb38_cold; mid = cb38_mid; hot = cb38_hot; end
      39: begin cold = cb39_cold; mid = cb39_mid; hot = cb39_hot; end
      40: begin cold = cb40_cold; mid = cb40_mid; hot = cb40_hot; end
      41: begin cold = cb41_cold; mid = cb41_mid; hot = cb41_hot; end
      42: begin cold = cb42_cold; mid = cb42_mid; hot = cb42_hot; end
      43: begin cold = cb43_cold; mid = cb43_mid; hot = cb43_hot; end
      44: begin cold = cb44_cold; mid = cb44_mid; hot = cb44_hot; end
      45: begin cold = cb45_cold; mid = cb45_mid; hot = cb45_hot; end
      46: begin cold = cb46_cold; mid = cb46_mid; hot = cb46_hot; end
      47: begin cold = cb47_cold; mid = cb47_mid; hot = cb47_hot; end
      48: begin cold = cb48_cold; mid = cb48_mid; hot = cb48_hot; end
      49: begin cold = cb49_cold; mid = cb49_mid; hot = cb49_hot; end
      50: begin cold = cb50_cold; mid = cb50_mid; hot = cb50_hot; end
      51: begin cold = cb51_cold; mid = cb51_mid; hot = cb51_hot; end
      52: begin cold = cb52_cold; mid = cb52_mid; hot = cb52_hot; end
      53: begin cold = cb53_cold; mid = cb53_mid; hot = cb53_hot; end
      54: begin cold = cb54_cold; mid = cb54_mid; hot = cb54_hot; end
      55: begin cold = cb55_cold; mid = cb55_mid; hot = cb55_hot; end
      56: begin cold = cb56_cold; mid = cb56_mid; hot = cb56_hot; end
      57: begin cold = cb57_cold; mid = cb57_mid; hot = cb57_hot; end
      58: begin cold = cb58_cold; mid = cb58_mid; hot = cb58_hot; end
      59: begin cold = cb59_cold; mid = cb59_mid; hot = cb59_hot; end
      60: begin cold = cb60_cold; mid = cb60_mid; hot = cb60_hot; end
      61: begin cold = cb61_cold; mid = cb61_mid; hot = cb61_hot; end
      62: begin cold = cb62_cold; mid = cb62_mid; hot = cb62_hot; end
      63: begin cold = cb63_cold; mid = cb63_mid; hot = cb63_hot; end
      default: begin cold = cb00_cold; mid = cb00_mid; hot = cb00_hot; end
    endcase
    if (V(TEMP) < t_mid) begin
      share = (V(TEMP) - t_cold) / (t_mid - t_cold);
      band_cap = cold + (mid - cold) * share;
    end else begin
      share = (V(TEMP) - t_mid) / (t_hot - t_mid);
      band_cap = mid + (hot - mid) * share;
    end

    // fine bank, smooth bits
    fine = 0.0;
    fine = fine + 1 * 0.5 * (1.0 + tanh((V(F0, VSS) - vth) / bit_width));
    fine = fine + 2 * 0.5 * (1.0 + tanh((V(F1, VSS) - vth) / bit_width));
    fine = fine + 4 * 0.5 * (1.0 + tanh((V(F2, VSS) - vth) / bit_width));
    fine = fine + 8 * 0.5 * (1.0 + tanh((V(F3, VSS) - vth) / bit_width));
    fine = fine + 16 * 0.5 * (1.0 + tanh((V(F4, VSS) - vth) / bit_width));
    fine = fine + 32 * 0.5 * (1.0 + tanh((V(F5, VSS) - vth) / bit_width));
    fine = fine + 64 * 0.5 * (1.0 + tanh((V(F6, VSS) - vth) / bit_width));
    fine = fine + 128 * 0.5 * (1.0 + tanh((V(F7, VSS) - vth) / bit_width));

    // The fine unit is set from kf at f_kf, so the gain follows f^3 across bands.
    c_mid = 1.0 / (pow(2.0 * `M_PI * f_kf, 2) * l_tank);
    c_f = 2.0 * c_mid * kf / f_kf;
    c_total = band_cap + c_f * fine + c_tc * (V(TEMP) - 27.0);
    freq = 1.0 / (2.0 * `M_PI * sqrt(l_tank * c_total));
    V(FREQ) <+ freq * 1e-9;

    // Integrate the phase error in ns rather than the absolute phase, which loses
    // precision over a long run. The rate is held at zero while START is low, so the
    // divided clock keeps its start phase while the logic loads its presets.
    I(terr) <+ ddt(V(terr)) + 1e-9 * V(terr);
    if (V(START, VSS) > vth)
      I(terr) <+ -1e9 * (freq / (ratio * f_ref) - 1.0);

    // divided clock, rising edge when the phase crosses zero
    phase = 2.0 * `M_PI * f_ref * ($abstime - div_delay + 1e-9 * V(terr));
    gain = 2.2 / (2.0 * `M_PI * f_ref * div_edge);
    V(DIV, VSS) <+ 0.5 * vdd * (1.0 + tanh(gain * sin(phase)));

    // REF-to-DIV interval that a REF edge sees now. REF edges sit at ref_edge + n / f_ref, moved
    // earlier by V(SHIFT) in ns, so the interval only moves with the phase error and stays smooth
    // between edges. It wraps at half a period, which only a cycle slip reaches.
    period = 1.0 / f_ref;
    lag = div_delay - ref_edge - 1e-9 * V(terr) + 1e-9 * V(SHIFT, VSS);
    interval = lag - period * floor(lag / period + 0.5);
    V(INTERVAL, VSS) <+ interval * 1e9;

    // TDC code of that interval as 8-bit two's complement: 0..63 on the transfer, EARLY -64 for DIV
    // up to early_window before REF, +64 past the range or earlier than the window. Each bit is a
    // smooth square wave of the code so that no bit steps in time.
    // Position on the TDC transfer in codes, whose floor is the code. A measured point reading code c
    // sits in the middle of c, the points are joined by straight lines, and the line's slope carries
    // on past the first and last point.
    if (tdc_knots == 0)
      steps = (interval - tdc_offset) / tdc_step;
    else begin
      steps = tdc_c00 + 0.5 + (interval - tdc_x00) / tdc_step;
      if (tdc_knots > 0 && interval > tdc_x00) begin
        if (tdc_knots > 1)
          steps = tdc_c00 + 0.5 + (tdc_c01 - tdc_c00) * (interval - tdc_x00) / (tdc_x01 - tdc_x00);
        else
          steps = tdc_c00 + 0.5 + (interval - tdc_x00) / tdc_step;
      end
      if (tdc_knots > 1 && interval > tdc_x01) begin
        if (tdc_knots > 2)
          steps = tdc_c01 + 0.5 + (tdc_c02 - tdc_c01) * (interval - tdc_x01) / (tdc_x02 - tdc_x01);
        else
          steps = tdc_c01 + 0.5 + (interval - tdc_x01) / tdc_step;
      end
      if (tdc_knots > 2 && interval > tdc_x02) begin
        if (tdc_knots > 3)
          steps = tdc_c02 + 0.5 + (tdc_c03 - tdc_c02) * (interval - tdc_x02) / (tdc_x03 - tdc_x02);
        else
          steps = tdc_c02 + 0.5 + (interval - tdc_x02) / tdc_step;
      end
      if (tdc_knots > 3 && interval > tdc_x03) begin
        if (tdc_knots > 4)
          steps = tdc_c03 + 0.5 + (tdc_c04 - tdc_c03) * (interval - tdc_x03) / (tdc_x04 - tdc_x03);
        else
          steps = tdc_c03 + 0.5 + (interval - tdc_x03) / tdc_step;
      end
      if (tdc_knots > 4 && interval > tdc_x04) begin
        if (tdc_knots > 5)
          steps = tdc_c04 + 0.5 + (tdc_c05 - tdc_c04) * (interval - tdc_x04) / (tdc_x05 - tdc_x04);
        else
          steps = tdc_c04 + 0.5 + (interval - tdc_x04) / tdc_step;
      end
      if (tdc_knots > 5 && interval > tdc_x05) begin
        if (tdc_knots > 6)
          steps = tdc_c05 + 0.5 + (tdc_c06 - tdc_c05) * (interval - tdc_x05) / (tdc_x06 - tdc_x05);
        else
          steps = tdc_c05 + 0.5 + (interval - tdc_x05) / tdc_step;
      end
      if (tdc_knots > 6 && interval > tdc_x06) begin
        if (tdc_knots > 7)
          steps = tdc_c06 + 0.5 + (tdc_c07 - tdc_c06) * (interval - tdc_x06) / (tdc_x07 - tdc_x06);
        else
          steps = tdc_c06 + 0.5 + (interval - tdc_x06) / tdc_step;
      end
      if (tdc_knots > 7 && interval > tdc_x07) begin
        if (tdc_knots > 8)
          steps = tdc_c07 + 0.5 + (tdc_c08 - tdc_c07) * (interval - tdc_x07) / (tdc_x08 - tdc_x07);
        else
          steps = tdc_c07 + 0.5 + (interval - tdc_x07) / tdc_step;
      end
      if (tdc_knots > 8 && interval > tdc_x08) begin
        if (tdc_knots > 9)
          steps = tdc_c08 + 0.5 + (tdc_c09 - tdc_c08) * (interval - tdc_x08) / (tdc_x09 - tdc_x08);
        else
          steps = tdc_c08 + 0.5 + (interval - tdc_x08) / tdc_step;
      end
      if (tdc_knots > 9 && interval > tdc_x09) begin
        if (tdc_knots > 10)
          steps = tdc_c09 + 0.5 + (tdc_c10 - tdc_c09) * (interval - tdc_x09) / (tdc_x10 - tdc_x09);
        else
          steps = tdc_c09 + 0.5 + (interval - tdc_x09) / tdc_step;
      end
      if (tdc_knots > 10 && interval > tdc_x10) begin
        if (tdc_knots > 11)
          steps = tdc_c10 + 0.5 + (tdc_c11 - tdc_c10) * (interval - tdc_x10) / (tdc_x11 - tdc_x10);
        else
          steps = tdc_c10 + 0.5 + (interval - tdc_x10) / tdc_step;
      end
      if (tdc_knots > 11 && interval > tdc_x11) begin
        if (tdc_knots > 12)
          steps = tdc_c11 + 0.5 + (tdc_c12 - tdc_c11) * (interval - tdc_x11) / (tdc_x12 - tdc_x11);
        else
          steps = tdc_c11 + 0.5 + (interval - tdc_x11) / tdc_step;
      end
      if (tdc_knots > 12 && interval > tdc_x12) begin
        if (tdc_knots > 13)
          steps = tdc_c12 + 0.5 + (tdc_c13 - tdc_c12) * (interval - tdc_x12) / (tdc_x13 - tdc_x12);
        else
          steps = tdc_c12 + 0.5 + (interval - tdc_x12) / tdc_step;
      end
      if (tdc_knots > 13 && interval > tdc_x13) begin
        if (tdc_knots > 14)
          steps = tdc_c13 + 0.5 + (tdc_c14 - tdc_c13) * (interval - tdc_x13) / (tdc_x14 - tdc_x13);
        else
          steps = tdc_c13 + 0.5 + (interval - tdc_x13) / tdc_step;
      end
      if (tdc_knots > 14 && interval > tdc_x14) begin
        if (tdc_knots > 15)
          steps = tdc_c14 + 0.5 + (tdc_c15 - tdc_c14) * (interval - tdc_x14) / (tdc_x15 - tdc_x14);
        else
          steps = tdc_c14 + 0.5 + (interval - tdc_x14) / tdc_step;
      end
      if (tdc_knots > 15 && interval > tdc_x15) begin
        if (tdc_knots > 16)
          steps = tdc_c15 + 0.5 + (tdc_c16 - tdc_c15) * (interval - tdc_x15) / (tdc_x16 - tdc_x15);
        else
          steps = tdc_c15 + 0.5 + (interval - tdc_x15) / tdc_step;
      end
      if (tdc_knots > 16 && interval > tdc_x16) begin
        if (tdc_knots > 17)
          steps = tdc_c16 + 0.5 + (tdc_c17 - tdc_c16) * (interval - tdc_x16) / (tdc_x17 - tdc_x16);
        else
          steps = tdc_c16 + 0.5 + (interval - tdc_x16) / tdc_step;
      end
      if (tdc_knots > 17 && interval > tdc_x17) begin
        if (tdc_knots > 18)
          steps = tdc_c17 + 0.5 + (tdc_c18 - tdc_c17) * (interval - tdc_x17) / (tdc_x18 - tdc_x17);
        else
          steps = tdc_c17 + 0.5 + (interval - tdc_x17) / tdc_step;
      end
      if (tdc_knots > 18 && interval > tdc_x18) begin
        if (tdc_knots > 19)
          steps = tdc_c18 + 0.5 + (tdc_c19 - tdc_c18) * (interval - tdc_x18) / (tdc_x19 - tdc_x18);
        else
          steps = tdc_c18 + 0.5 + (interval - tdc_x18) / tdc_step;
      end
      if (tdc_knots > 19 && interval > tdc_x19) begin
        if (tdc_knots > 20)
          steps = tdc_c19 + 0.5 + (tdc_c20 - tdc_c19) * (interval - tdc_x19) / (tdc_x20 - tdc_x19);
        else
          steps = tdc_c19 + 0.5 + (interval - tdc_x19) / tdc_step;
      end
      if (tdc_knots > 20 && interval > tdc_x20) begin
        if (tdc_knots > 21)
          steps = tdc_c20 + 0.5 + (tdc_c21 - tdc_c20) * (interval - tdc_x20) / (tdc_x21 - tdc_x20);
        else
          steps = tdc_c20 + 0.5 + (interval - tdc_x20) / tdc_step;
      end
      if (tdc_knots > 21 && interval > tdc_x21) begin
        if (tdc_knots > 22)
          steps = tdc_c21 + 0.5 + (tdc_c22 - tdc_c21) * (interval - tdc_x21) / (tdc_x22 - tdc_x21);
        else
          steps = tdc_c21 + 0.5 + (interval - tdc_x21) / tdc_step;
      end
      if (tdc_knots > 22 && interval > tdc_x22) begin
        if (tdc_knots > 23)
          steps = tdc_c22 + 0.5 + (tdc_c23 - tdc_c22) * (interval - tdc_x22) / (tdc_x23 - tdc_x22);
        else
          steps = tdc_c22 + 0.5 + (interval - tdc_x22) / tdc_step;
      end
      if (tdc_knots > 23 && interval > tdc_x23) begin
        if (tdc_knots > 24)
          steps = tdc_c23 + 0.5 + (tdc_c24 - tdc_c23) * (interval - tdc_x23) / (tdc_x24 - tdc_x23);
        else
          steps = tdc_c23 + 0.5 + (interval - tdc_x23) / tdc_step;
      end
      if (tdc_knots > 24 && interval > tdc_x24) begin
        if (tdc_knots > 25)
          steps = tdc_c24 + 0.5 + (tdc_c25 - tdc_c24) * (interval - tdc_x24) / (tdc_x25 - tdc_x24);
        else
          steps = tdc_c24 + 0.5 + (interval - tdc_x24) / tdc_step;
      end
      if (tdc_knots > 25 && interval > tdc_x25) begin
        if (tdc_knots > 26)
          steps = tdc_c25 + 0.5 + (tdc_c26 - tdc_c25) * (interval - tdc_x25) / (tdc_x26 - tdc_x25);
        else
          steps = tdc_c25 + 0.5 + (interval - tdc_x25) / tdc_step;
      end
      if (tdc_knots > 26 && interval > tdc_x26) begin
        if (tdc_knots > 27)
          steps = tdc_c26 + 0.5 + (tdc_c27 - tdc_c26) * (interval - tdc_x26) / (tdc_x27 - tdc_x26);
        else
          steps = tdc_c26 + 0.5 + (interval - tdc_x26) / tdc_step;
      end
      if (tdc_knots > 27 && interval > tdc_x27) begin
        if (tdc_knots > 28)
          steps = tdc_c27 + 0.5 + (tdc_c28 - tdc_c27) * (interval - tdc_x27) / (tdc_x28 - tdc_x27);
        else
          steps = tdc_c27 + 0.5 + (interval - tdc_x27) / tdc_step;
      end
      if (tdc_knots > 28 && interval > tdc_x28) begin
        if (tdc_knots > 29)
          steps = tdc_c28 + 0.5 + (tdc_c29 - tdc_c28) * (interval - tdc_x28) / (tdc_x29 - tdc_x28);
        else
          steps = tdc_c28 + 0.5 + (interval - tdc_x28) / tdc_step;
      end
      if (tdc_knots > 29 && interval > tdc_x29) begin
        if (tdc_knots > 30)
          steps = tdc_c29 + 0.5 + (tdc_c30 - tdc_c29) * (interval - tdc_x29) / (tdc_x30 - tdc_x29);
        else
          steps = tdc_c29 + 0.5 + (interval - tdc_x29) / tdc_step;
      end
      if (tdc_knots > 30 && interval > tdc_x30) begin
        if (tdc_knots > 31)
          steps = tdc_c30 + 0.5 + (tdc_c31 - tdc_c30) * (interval - tdc_x30) / (tdc_x31 - tdc_x30);
        else
          steps = tdc_c30 + 0.5 + (interval - tdc_x30) / tdc_step;
      end
      if (tdc_knots > 31 && interval > tdc_x31) begin
        if (tdc_knots > 32)
          steps = tdc_c31 + 0.5 + (tdc_c32 - tdc_c31) * (interval - tdc_x31) / (tdc_x32 - tdc_x31);
        else
          steps = tdc_c31 + 0.5 + (interval - tdc_x31) / tdc_step;
      end
      if (tdc_knots > 32 && interval > tdc_x32) begin
        if (tdc_knots > 33)
          steps = tdc_c32 + 0.5 + (tdc_c33 - tdc_c32) * (interval - tdc_x32) / (tdc_x33 - tdc_x32);
        else
          steps = tdc_c32 + 0.5 + (interval - tdc_x32) / tdc_step;
      end
      if (tdc_knots > 33 && interval > tdc_x33) begin
        if (tdc_knots > 34)
          steps = tdc_c33 + 0.5 + (tdc_c34 - tdc_c33) * (interval - tdc_x33) / (tdc_x34 - tdc_x33);
        else
          steps = tdc_c33 + 0.5 + (interval - tdc_x33) / tdc_step;
      end
      if (tdc_knots > 34 && interval > tdc_x34) begin
        if (tdc_knots > 35)
          steps = tdc_c34 + 0.5 + (tdc_c35 - tdc_c34) * (interval - tdc_x34) / (tdc_x35 - tdc_x34);
        else
          steps = tdc_c34 + 0.5 + (interval - tdc_x34) / tdc_step;
      end
      if (tdc_knots > 35 && interval > tdc_x35) begin
        if (tdc_knots > 36)
          steps = tdc_c35 + 0.5 + (tdc_c36 - tdc_c35) * (interval - tdc_x35) / (tdc_x36 - tdc_x35);
        else
          steps = tdc_c35 + 0.5 + (interval - tdc_x35) / tdc_step;
      end
      if (tdc_knots > 36 && interval > tdc_x36) begin
        if (tdc_knots > 37)
          steps = tdc_c36 + 0.5 + (tdc_c37 - tdc_c36) * (interval - tdc_x36) / (tdc_x37 - tdc_x36);
        else
          steps = tdc_c36 + 0.5 + (interval - tdc_x36) / tdc_step;
      end
      if (tdc_knots > 37 && interval > tdc_x37) begin
        if (tdc_knots > 38)
          steps = tdc_c37 + 0.5 + (tdc_c38 - tdc_c37) * (interval - tdc_x37) / (tdc_x38 - tdc_x37);
        else
          steps = tdc_c37 + 0.5 + (interval - tdc_x37) / tdc_step;
      end
      if (tdc_knots > 38 && interval > tdc_x38) begin
        if (tdc_knots > 39)
          steps = tdc_c38 + 0.5 + (tdc_c39 - tdc_c38) * (interval - tdc_x38) / (tdc_x39 - tdc_x38);
        else
          steps = tdc_c38 + 0.5 + (interval - tdc_x38) / tdc_step;
      end
      if (tdc_knots > 39 && interval > tdc_x39) begin
        if (tdc_knots > 40)
          steps = tdc_c39 + 0.5 + (tdc_c40 - tdc_c39) * (interval - tdc_x39) / (tdc_x40 - tdc_x39);
        else
          steps = tdc_c39 + 0.5 + (interval - tdc_x39) / tdc_step;
      end
      if (tdc_knots > 40 && interval > tdc_x40) begin
        if (tdc_knots > 41)
          steps = tdc_c40 + 0.5 + (tdc_c41 - tdc_c40) * (interval - tdc_x40) / (tdc_x41 - tdc_x40);
        else
          steps = tdc_c40 + 0.5 + (interval - tdc_x40) / tdc_step;
      end
      if (tdc_knots > 41 && interval > tdc_x41) begin
        if (tdc_knots > 42)
          steps = tdc_c41 + 0.5 + (tdc_c42 - tdc_c41) * (interval - tdc_x41) / (tdc_x42 - tdc_x41);
        else
          steps = tdc_c41 + 0.5 + (interval - tdc_x41) / tdc_step;
      end
      if (tdc_knots > 42 && interval > tdc_x42) begin
        if (tdc_knots > 43)
          steps = tdc_c42 + 0.5 + (tdc_c43 - tdc_c42) * (interval - tdc_x42) / (tdc_x43 - tdc_x42);
        else
          steps = tdc_c42 + 0.5 + (interval - tdc_x42) / tdc_step;
      end
      if (tdc_knots > 43 && interval > tdc_x43) begin
        if (tdc_knots > 44)
          steps = tdc_c43 + 0.5 + (tdc_c44 - tdc_c43) * (interval - tdc_x43) / (tdc_x44 - tdc_x43);
        else
          steps = tdc_c43 + 0.5 + (interval - tdc_x43) / tdc_step;
      end
      if (tdc_knots > 44 && interval > tdc_x44) begin
        if (tdc_knots > 45)
          steps = tdc_c44 + 0.5 + (tdc_c45 - tdc_c44) * (interval - tdc_x44) / (tdc_x45 - tdc_x44);
        else
          steps = tdc_c44 + 0.5 + (interval - tdc_x44) / tdc_step;
      end
      if (tdc_knots > 45 && interval > tdc_x45) begin
        if (tdc_knots > 46)
          steps = tdc_c45 + 0.5 + (tdc_c46 - tdc_c45) * (interval - tdc_x45) / (tdc_x46 - tdc_x45);
        else
          steps = tdc_c45 + 0.5 + (interval - tdc_x45) / tdc_step;
      end
      if (tdc_knots > 46 && interval > tdc_x46) begin
        if (tdc_knots > 47)
          steps = tdc_c46 + 0.5 + (tdc_c47 - tdc_c46) * (interval - tdc_x46) / (tdc_x47 - tdc_x46);
        else
          steps = tdc_c46 + 0.5 + (interval - tdc_x46) / tdc_step;
      end
      if (tdc_knots > 47 && interval > tdc_x47) begin
        if (tdc_knots > 48)
          steps = tdc_c47 + 0.5 + (tdc_c48 - tdc_c47) * (interval - tdc_x47) / (tdc_x48 - tdc_x47);
        else
          steps = tdc_c47 + 0.5 + (interval - tdc_x47) / tdc_step;
      end
      if (tdc_knots > 48 && interval > tdc_x48) begin
        if (tdc_knots > 49)
          steps = tdc_c48 + 0.5 + (tdc_c49 - tdc_c48) * (interval - tdc_x48) / (tdc_x49 - tdc_x48);
        else
          steps = tdc_c48 + 0.5 + (interval - tdc_x48) / tdc_step;
      end
      if (tdc_knots > 49 && interval > tdc_x49) begin
        if (tdc_knots > 50)
          steps = tdc_c49 + 0.5 + (tdc_c50 - tdc_c49) * (interval - tdc_x49) / (tdc_x50 - tdc_x49);
        else
          steps = tdc_c49 + 0.5 + (interval - tdc_x49) / tdc_step;
      end
      if (tdc_knots > 50 && interval > tdc_x50) begin
        if (tdc_knots > 51)
          steps = tdc_c50 + 0.5 + (tdc_c51 - tdc_c50) * (interval - tdc_x50) / (tdc_x51 - tdc_x50);
        else
          steps = tdc_c50 + 0.5 + (interval - tdc_x50) / tdc_step;
      end
      if (tdc_knots > 51 && interval > tdc_x51) begin
        if (tdc_knots > 52)
          steps = tdc_c51 + 0.5 + (tdc_c52 - tdc_c51) * (interval - tdc_x51) / (tdc_x52 - tdc_x51);
        else
          steps = tdc_c51 + 0.5 + (interval - tdc_x51) / tdc_step;
      end
      if (tdc_knots > 52 && interval > tdc_x52) begin
        if (tdc_knots > 53)
          steps = tdc_c52 + 0.5 + (tdc_c53 - tdc_c52) * (interval - tdc_x52) / (tdc_x53 - tdc_x52);
        else
          steps = tdc_c52 + 0.5 + (interval - tdc_x52) / tdc_step;
      end
      if (tdc_knots > 53 && interval > tdc_x53) begin
        if (tdc_knots > 54)
          steps = tdc_c53 + 0.5 + (tdc_c54 - tdc_c53) * (interval - tdc_x53) / (tdc_x54 - tdc_x53);
        else
          steps = tdc_c53 + 0.5 + (interval - tdc_x53) / tdc_step;
      end
      if (tdc_knots > 54 && interval > tdc_x54) begin
        if (tdc_knots > 55)
          steps = tdc_c54 + 0.5 + (tdc_c55 - tdc_c54) * (interval - tdc_x54) / (tdc_x55 - tdc_x54);
        else
          steps = tdc_c54 + 0.5 + (interval - tdc_x54) / tdc_step;
      end
      if (tdc_knots > 55 && interval > tdc_x55) begin
        if (tdc_knots > 56)
          steps = tdc_c55 + 0.5 + (tdc_c56 - tdc_c55) * (interval - tdc_x55) / (tdc_x56 - tdc_x55);
        else
          steps = tdc_c55 + 0.5 + (interval - tdc_x55) / tdc_step;
      end
      if (tdc_knots > 56 && interval > tdc_x56) begin
        if (tdc_knots > 57)
          steps = tdc_c56 + 0.5 + (tdc_c57 - tdc_c56) * (interval - tdc_x56) / (tdc_x57 - tdc_x56);
        else
          steps = tdc_c56 + 0.5 + (interval - tdc_x56) / tdc_step;
      end
      if (tdc_knots > 57 && interval > tdc_x57) begin
        if (tdc_knots > 58)
          steps = tdc_c57 + 0.5 + (tdc_c58 - tdc_c57) * (interval - tdc_x57) / (tdc_x58 - tdc_x57);
        else
          steps = tdc_c57 + 0.5 + (interval - tdc_x57) / tdc_step;
      end
      if (tdc_knots > 58 && interval > tdc_x58) begin
        if (tdc_knots > 59)
          steps = tdc_c58 + 0.5 + (tdc_c59 - tdc_c58) * (interval - tdc_x58) / (tdc_x59 - tdc_x58);
        else
          steps = tdc_c58 + 0.5 + (interval - tdc_x58) / tdc_step;
      end
      if (tdc_knots > 59 && interval > tdc_x59) begin
        if (tdc_knots > 60)
          steps = tdc_c59 + 0.5 + (tdc_c60 - tdc_c59) * (interval - tdc_x59) / (tdc_x60 - tdc_x59);
        else
          steps = tdc_c59 + 0.5 + (interval - tdc_x59) / tdc_step;
      end
      if (tdc_knots > 60 && interval > tdc_x60) begin
        if (tdc_knots > 61)
          steps = tdc_c60 + 0.5 + (tdc_c61 - tdc_c60) * (interval - tdc_x60) / (tdc_x61 - tdc_x60);
        else
          steps = tdc_c60 + 0.5 + (interval - tdc_x60) / tdc_step;
      end
      if (tdc_knots > 61 && interval > tdc_x61) begin
        if (tdc_knots > 62)
          steps = tdc_c61 + 0.5 + (tdc_c62 - tdc_c61) * (interval - tdc_x61) / (tdc_x62 - tdc_x61);
        else
          steps = tdc_c61 + 0.5 + (interval - tdc_x61) / tdc_step;
      end
      if (tdc_knots > 62 && interval > tdc_x62) begin
        if (tdc_knots > 63)
          steps = tdc_c62 + 0.5 + (tdc_c63 - tdc_c62) * (interval - tdc_x62) / (tdc_x63 - tdc_x62);
        else
          steps = tdc_c62 + 0.5 + (interval - tdc_x62) / tdc_step;
      end
      if (tdc_knots > 63 && interval > tdc_x63) begin
        if (tdc_knots > 64)
          steps = tdc_c63 + 0.5 + (tdc_c64 - tdc_c63) * (interval - tdc_x63) / (tdc_x64 - tdc_x63);
        else
          steps = tdc_c63 + 0.5 + (interval - tdc_x63) / tdc_step;
      end
      if (tdc_knots > 64 && interval > tdc_x64) begin
        if (tdc_knots > 65)
          steps = tdc_c64 + 0.5 + (tdc_c65 - tdc_c64) * (interval - tdc_x64) / (tdc_x65 - tdc_x64);
        else
          steps = tdc_c64 + 0.5 + (interval - tdc_x64) / tdc_step;
      end
      if (tdc_knots > 65 && interval > tdc_x65) begin
        if (tdc_knots > 66)
          steps = tdc_c65 + 0.5 + (tdc_c66 - tdc_c65) * (interval - tdc_x65) / (tdc_x66 - tdc_x65);
        else
          steps = tdc_c65 + 0.5 + (interval - tdc_x65) / tdc_step;
      end
      if (tdc_knots > 66 && interval > tdc_x66) begin
        if (tdc_knots > 67)
          steps = tdc_c66 + 0.5 + (tdc_c67 - tdc_c66) * (interval - tdc_x66) / (tdc_x67 - tdc_x66);
        else
          steps = tdc_c66 + 0.5 + (interval - tdc_x66) / tdc_step;
      end
      if (tdc_knots > 67 && interval > tdc_x67) begin
        if (tdc_knots > 68)
          steps = tdc_c67 + 0.5 + (tdc_c68 - tdc_c67) * (interval - tdc_x67) / (tdc_x68 - tdc_x67);
        else
          steps = tdc_c67 + 0.5 + (interval - tdc_x67) / tdc_step;
      end
      if (tdc_knots > 68 && interval > tdc_x68) begin
        if (tdc_knots > 69)
          steps = tdc_c68 + 0.5 + (tdc_c69 - tdc_c68) * (interval - tdc_x68) / (tdc_x69 - tdc_x68);
        else
          steps = tdc_c68 + 0.5 + (interval - tdc_x68) / tdc_step;
      end
      if (tdc_knots > 69 && interval > tdc_x69) begin
        if (tdc_knots > 70)
          steps = tdc_c69 + 0.5 + (tdc_c70 - tdc_c69) * (interval - tdc_x69) / (tdc_x70 - tdc_x69);
        else
          steps = tdc_c69 + 0.5 + (interval - tdc_x69) / tdc_step;
      end
      if (tdc_knots > 70 && interval > tdc_x70) begin
        if (tdc_knots > 71)
          steps = tdc_c70 + 0.5 + (tdc_c71 - tdc_c70) * (interval - tdc_x70) / (tdc_x71 - tdc_x70);
        else
          steps = tdc_c70 + 0.5 + (interval - tdc_x70) / tdc_step;
      end
      if (tdc_knots > 71 && interval > tdc_x71) begin
        if (tdc_knots > 72)
          steps = tdc_c71 + 0.5 + (tdc_c72 - tdc_c71) * (interval - tdc_x71) / (tdc_x72 - tdc_x71);
        else
          steps = tdc_c71 + 0.5 + (interval - tdc_x71) / tdc_step;
      end
      if (tdc_knots > 72 && interval > tdc_x72) begin
        if (tdc_knots > 73)
          steps = tdc_c72 + 0.5 + (tdc_c73 - tdc_c72) * (interval - tdc_x72) / (tdc_x73 - tdc_x72);
        else
          steps = tdc_c72 + 0.5 + (interval - tdc_x72) / tdc_step;
      end
      if (tdc_knots > 73 && interval > tdc_x73) begin
        if (tdc_knots > 74)
          steps = tdc_c73 + 0.5 + (tdc_c74 - tdc_c73) * (interval - tdc_x73) / (tdc_x74 - tdc_x73);
        else
          steps = tdc_c73 + 0.5 + (interval - tdc_x73) / tdc_step;
      end
      if (tdc_knots > 74 && interval > tdc_x74) begin
        if (tdc_knots > 75)
          steps = tdc_c74 + 0.5 + (tdc_c75 - tdc_c74) * (interval - tdc_x74) / (tdc_x75 - tdc_x74);
        else
          steps = tdc_c74 + 0.5 + (interval - tdc_x74) / tdc_step;
      end
      if (tdc_knots > 75 && interval > tdc_x75) begin
        if (tdc_knots > 76)
          steps = tdc_c75 + 0.5 + (tdc_c76 - tdc_c75) * (interval - tdc_x75) / (tdc_x76 - tdc_x75);
        else
          steps = tdc_c75 + 0.5 + (interval - tdc_x75) / tdc_step;
      end
      if (tdc_knots > 76 && interval > tdc_x76) begin
        if (tdc_knots > 77)
          steps = tdc_c76 + 0.5 + (tdc_c77 - tdc_c76) * (interval - tdc_x76) / (tdc_x77 - tdc_x76);
        else
          steps = tdc_c76 + 0.5 + (interval - tdc_x76) / tdc_step;
      end
      if (tdc_knots > 77 && interval > tdc_x77) begin
        if (tdc_knots > 78)
          steps = tdc_c77 + 0.5 + (tdc_c78 - tdc_c77) * (interval - tdc_x77) / (tdc_x78 - tdc_x77);
        else
          steps = tdc_c77 + 0.5 + (interval - tdc_x77) / tdc_step;
      end
      if (tdc_knots > 78 && interval > tdc_x78) begin
        if (tdc_knots > 79)
          steps = tdc_c78 + 0.5 + (tdc_c79 - tdc_c78) * (interval - tdc_x78) / (tdc_x79 - tdc_x78);
        else
          steps = tdc_c78 + 0.5 + (interval - tdc_x78) / tdc_step;
      end
      if (tdc_knots > 79 && interval > tdc_x79) begin
        if (tdc_knots > 80)
          steps = tdc_c79 + 0.5 + (tdc_c80 - tdc_c79) * (interval - tdc_x79) / (tdc_x80 - tdc_x79);
        else
          steps = tdc_c79 + 0.5 + (interval - tdc_x79) / tdc_step;
      end
      if (tdc_knots > 80 && interval > tdc_x80) begin
        if (tdc_knots > 81)
          steps = tdc_c80 + 0.5 + (tdc_c81 - tdc_c80) * (interval - tdc_x80) / (tdc_x81 - tdc_x80);
        else
          steps = tdc_c80 + 0.5 + (interval - tdc_x80) / tdc_step;
      end
      if (tdc_knots > 81 && interval > tdc_x81) begin
        if (tdc_knots > 82)
          steps = tdc_c81 + 0.5 + (tdc_c82 - tdc_c81) * (interval - tdc_x81) / (tdc_x82 - tdc_x81);
        else
          steps = tdc_c81 + 0.5 + (interval - tdc_x81) / tdc_step;
      end
      if (tdc_knots > 82 && interval > tdc_x82) begin
        if (tdc_knots > 83)
          steps = tdc_c82 + 0.5 + (tdc_c83 - tdc_c82) * (interval - tdc_x82) / (tdc_x83 - tdc_x82);
        else
          steps = tdc_c82 + 0.5 + (interval - tdc_x82) / tdc_step;
      end
      if (tdc_knots > 83 && interval > tdc_x83) begin
        if (tdc_knots > 84)
          steps = tdc_c83 + 0.5 + (tdc_c84 - tdc_c83) * (interval - tdc_x83) / (tdc_x84 - tdc_x83);
        else
          steps = tdc_c83 + 0.5 + (interval - tdc_x83) / tdc_step;
      end
      if (tdc_knots > 84 && interval > tdc_x84) begin
        if (tdc_knots > 85)
          steps = tdc_c84 + 0.5 + (tdc_c85 - tdc_c84) * (interval - tdc_x84) / (tdc_x85 - tdc_x84);
        else
          steps = tdc_c84 + 0.5 + (interval - tdc_x84) / tdc_step;
      end
      if (tdc_knots > 85 && interval > tdc_x85) begin
        if (tdc_knots > 86)
          steps = tdc_c85 + 0.5 + (tdc_c86 - tdc_c85) * (interval - tdc_x85) / (tdc_x86 - tdc_x85);
        else
          steps = tdc_c85 + 0.5 + (interval - tdc_x85) / tdc_step;
      end
      if (tdc_knots > 86 && interval > tdc_x86) begin
        if (tdc_knots > 87)
          steps = tdc_c86 + 0.5 + (tdc_c87 - tdc_c86) * (interval - tdc_x86) / (tdc_x87 - tdc_x86);
        else
          steps = tdc_c86 + 0.5 + (interval - tdc_x86) / tdc_step;
      end
      if (tdc_knots > 87 && interval > tdc_x87) begin
        if (tdc_knots > 88)
          steps = tdc_c87 + 0.5 + (tdc_c88 - tdc_c87) * (interval - tdc_x87) / (tdc_x88 - tdc_x87);
        else
          steps = tdc_c87 + 0.5 + (interval - tdc_x87) / tdc_step;
      end
      if (tdc_knots > 88 && interval > tdc_x88) begin
        if (tdc_knots > 89)
          steps = tdc_c88 + 0.5 + (tdc_c89 - tdc_c88) * (interval - tdc_x88) / (tdc_x89 - tdc_x88);
        else
          steps = tdc_c88 + 0.5 + (interval - tdc_x88) / tdc_step;
      end
      if (tdc_knots > 89 && interval > tdc_x89) begin
        if (tdc_knots > 90)
          steps = tdc_c89 + 0.5 + (tdc_c90 - tdc_c89) * (interval - tdc_x89) / (tdc_x90 - tdc_x89);
        else
          steps = tdc_c89 + 0.5 + (interval - tdc_x89) / tdc_step;
      end
      if (tdc_knots > 90 && interval > tdc_x90) begin
        if (tdc_knots > 91)
          steps = tdc_c90 + 0.5 + (tdc_c91 - tdc_c90) * (interval - tdc_x90) / (tdc_x91 - tdc_x90);
        else
          steps = tdc_c90 + 0.5 + (interval - tdc_x90) / tdc_step;
      end
      if (tdc_knots > 91 && interval > tdc_x91) begin
        if (tdc_knots > 92)
          steps = tdc_c91 + 0.5 + (tdc_c92 - tdc_c91) * (interval - tdc_x91) / (tdc_x92 - tdc_x91);
        else
          steps = tdc_c91 + 0.5 + (interval - tdc_x91) / tdc_step;
      end
      if (tdc_knots > 92 && interval > tdc_x92) begin
        if (tdc_knots > 93)
          steps = tdc_c92 + 0.5 + (tdc_c93 - tdc_c92) * (interval - tdc_x92) / (tdc_x93 - tdc_x92);
        else
          steps = tdc_c92 + 0.5 + (interval - tdc_x92) / tdc_step;
      end
      if (tdc_knots > 93 && interval > tdc_x93) begin
        if (tdc_knots > 94)
          steps = tdc_c93 + 0.5 + (tdc_c94 - tdc_c93) * (interval - tdc_x93) / (tdc_x94 - tdc_x93);
        else
          steps = tdc_c93 + 0.5 + (interval - tdc_x93) / tdc_step;
      end
      if (tdc_knots > 94 && interval > tdc_x94) begin
        if (tdc_knots > 95)
          steps = tdc_c94 + 0.5 + (tdc_c95 - tdc_c94) * (interval - tdc_x94) / (tdc_x95 - tdc_x94);
        else
          steps = tdc_c94 + 0.5 + (interval - tdc_x94) / tdc_step;
      end
      if (tdc_knots > 95 && interval > tdc_x95)
        steps = tdc_c95 + 0.5 + (interval - tdc_x95) / tdc_step;
    end
    early = 0.5 * (1.0 + tanh((interval + early_window) / (code_width * tdc_step)))
          * 0.5 * (1.0 - tanh(interval / (code_width * tdc_step)));
    inside = 0.5 * (1.0 + tanh(interval / (code_width * tdc_step)))
           * 0.5 * (1.0 + tanh((tdc_codes - steps) / code_width));
    late = 1.0 - early - inside;
    positive = 0.5 * (1.0 + tanh(steps / code_width));
    bit_gain = 1.0 / (`M_PI * code_width);
    V(Q0, VSS) <+ vdd * inside * positive * 0.5 * (1.0 - tanh(bit_gain * sin(`M_PI * steps)));
    V(Q1, VSS) <+ vdd * inside * positive * 0.5 * (1.0 - tanh(2.0 * bit_gain * sin(`M_PI * steps / 2.0)));
    V(Q2, VSS) <+ vdd * inside * positive * 0.5 * (1.0 - tanh(4.0 * bit_gain * sin(`M_PI * steps / 4.0)));
    V(Q3, VSS) <+ vdd * inside * positive * 0.5 * (1.0 - tanh(8.0 * bit_gain * sin(`M_PI * steps / 8.0)));
    V(Q4, VSS) <+ vdd * inside * positive * 0.5 * (1.0 - tanh(16.0 * bit_gain * sin(`M_PI * steps / 16.0)));
    V(Q5, VSS) <+ vdd * inside * positive * 0.5 * (1.0 - tanh(32.0 * bit_gain * sin(`M_PI * steps / 32.0)));
    V(Q6, VSS) <+ vdd * (early + late);
    V(Q7, VSS) <+ vdd * early;
  end
endmodule
