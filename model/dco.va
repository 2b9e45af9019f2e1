// LC DCO and /32 divider, behavioural (OpenVAF, continuous time only)

`include "constants.vams"
`include "disciplines.vams"

module dco_div(C0, C1, C2, C3, C4, C5, F0, F1, F2, F3, F4, F5, F6, F7, TEMP, START, DIV, FREQ, VDD, VSS);
  input C0, C1, C2, C3, C4, C5, F0, F1, F2, F3, F4, F5, F6, F7, TEMP, START;
  output DIV, FREQ;
  inout VDD, VSS;
  electrical C0, C1, C2, C3, C4, C5, F0, F1, F2, F3, F4, F5, F6, F7, TEMP, START, DIV, FREQ, VDD, VSS;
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

  // band table at -40 C and 125 C, capacitance with every fine bit off
  parameter real cb00_cold = 1.04960e-12;
  parameter real cb00_hot = 1.04960e-12;
  parameter real cb01_cold = 1.05750e-12;
  parameter real cb01_hot = 1.05750e-12;
  parameter real cb02_cold = 1.06540e-12;
  parameter real cb02_hot = 1.06540e-12;
  parameter real cb03_cold = 1.07330e-12;
  parameter real cb03_hot = 1.07330e-12;
  parameter real cb04_cold = 1.08120e-12;
  parameter real cb04_hot = 1.08120e-12;
  parameter real cb05_cold = 1.08910e-12;
  parameter real cb05_hot = 1.08910e-12;
  parameter real cb06_cold = 1.09700e-12;
  parameter real cb06_hot = 1.09700e-12;
  parameter real cb07_cold = 1.10490e-12;
  parameter real cb07_hot = 1.10490e-12;
  parameter real cb08_cold = 1.11280e-12;
  parameter real cb08_hot = 1.11280e-12;
  parameter real cb09_cold = 1.12070e-12;
  parameter real cb09_hot = 1.12070e-12;
  parameter real cb10_cold = 1.12860e-12;
  parameter real cb10_hot = 1.12860e-12;
  parameter real cb11_cold = 1.13650e-12;
  parameter real cb11_hot = 1.13650e-12;
  parameter real cb12_cold = 1.14440e-12;
  parameter real cb12_hot = 1.14440e-12;
  parameter real cb13_cold = 1.15230e-12;
  parameter real cb13_hot = 1.15230e-12;
  parameter real cb14_cold = 1.16020e-12;
  parameter real cb14_hot = 1.16020e-12;
  parameter real cb15_cold = 1.16810e-12;
  parameter real cb15_hot = 1.16810e-12;
  parameter real cb16_cold = 1.17600e-12;
  parameter real cb16_hot = 1.17600e-12;
  parameter real cb17_cold = 1.18390e-12;
  parameter real cb17_hot = 1.18390e-12;
  parameter real cb18_cold = 1.19180e-12;
  parameter real cb18_hot = 1.19180e-12;
  parameter real cb19_cold = 1.19970e-12;
  parameter real cb19_hot = 1.19970e-12;
  parameter real cb20_cold = 1.20760e-12;
  parameter real cb20_hot = 1.20760e-12;
  parameter real cb21_cold = 1.21550e-12;
  parameter real cb21_hot = 1.21550e-12;
  parameter real cb22_cold = 1.22340e-12;
  parameter real cb22_hot = 1.22340e-12;
  parameter real cb23_cold = 1.23130e-12;
  parameter real cb23_hot = 1.23130e-12;
  parameter real cb24_cold = 1.23920e-12;
  parameter real cb24_hot = 1.23920e-12;
  parameter real cb25_cold = 1.24710e-12;
  parameter real cb25_hot = 1.24710e-12;
  parameter real cb26_cold = 1.25500e-12;
  parameter real cb26_hot = 1.25500e-12;
  parameter real cb27_cold = 1.26290e-12;
  parameter real cb27_hot = 1.26290e-12;
  parameter real cb28_cold = 1.27080e-12;
  parameter real cb28_hot = 1.27080e-12;
  parameter real cb29_cold = 1.27870e-12;
  parameter real cb29_hot = 1.27870e-12;
  parameter real cb30_cold = 1.28660e-12;
  parameter real cb30_hot = 1.28660e-12;
  parameter real cb31_cold = 1.29450e-12;
  parameter real cb31_hot = 1.29450e-12;
  parameter real cb32_cold = 1.30240e-12;
  parameter real cb32_hot = 1.30240e-12;
  parameter real cb33_cold = 1.31030e-12;
  parameter real cb33_hot = 1.31030e-12;
  parameter real cb34_cold = 1.31820e-12;
  parameter real cb34_hot = 1.31820e-12;
  parameter real cb35_cold = 1.32610e-12;
  parameter real cb35_hot = 1.32610e-12;
  parameter real cb36_cold = 1.33400e-12;
  parameter real cb36_hot = 1.33400e-12;
  parameter real cb37_cold = 1.34190e-12;
  parameter real cb37_hot = 1.34190e-12;
  parameter real cb38_cold = 1.34980e-12;
  parameter real cb38_hot = 1.34980e-12;
  parameter real cb39_cold = 1.35770e-12;
  parameter real cb39_hot = 1.35770e-12;
  parameter real cb40_cold = 1.36560e-12;
  parameter real cb40_hot = 1.36560e-12;
  parameter real cb41_cold = 1.37350e-12;
  parameter real cb41_hot = 1.37350e-12;
  parameter real cb42_cold = 1.38140e-12;
  parameter real cb42_hot = 1.38140e-12;
  parameter real cb43_cold = 1.38930e-12;
  parameter real cb43_hot = 1.38930e-12;
  parameter real cb44_cold = 1.39720e-12;
  parameter real cb44_hot = 1.39720e-12;
  parameter real cb45_cold = 1.40510e-12;
  parameter real cb45_hot = 1.40510e-12;
  parameter real cb46_cold = 1.41300e-12;
  parameter real cb46_hot = 1.41300e-12;
  parameter real cb47_cold = 1.42090e-12;
  parameter real cb47_hot = 1.42090e-12;
  parameter real cb48_cold = 1.42880e-12;
  parameter real cb48_hot = 1.42880e-12;
  parameter real cb49_cold = 1.43670e-12;
  parameter real cb49_hot = 1.43670e-12;
  parameter real cb50_cold = 1.44460e-12;
  parameter real cb50_hot = 1.44460e-12;
  parameter real cb51_cold = 1.45250e-12;
  parameter real cb51_hot = 1.45250e-12;
  parameter real cb52_cold = 1.46040e-12;
  parameter real cb52_hot = 1.46040e-12;
  parameter real cb53_cold = 1.46830e-12;
  parameter real cb53_hot = 1.46830e-12;
  parameter real cb54_cold = 1.47620e-12;
  parameter real cb54_hot = 1.47620e-12;
  parameter real cb55_cold = 1.48410e-12;
  parameter real cb55_hot = 1.48410e-12;
  parameter real cb56_cold = 1.49200e-12;
  parameter real cb56_hot = 1.49200e-12;
  parameter real cb57_cold = 1.49990e-12;
  parameter real cb57_hot = 1.49990e-12;
  parameter real cb58_cold = 1.50780e-12;
  parameter real cb58_hot = 1.50780e-12;
  parameter real cb59_cold = 1.51570e-12;
  parameter real cb59_hot = 1.51570e-12;
  parameter real cb60_cold = 1.52360e-12;
  parameter real cb60_hot = 1.52360e-12;
  parameter real cb61_cold = 1.53150e-12;
  parameter real cb61_hot = 1.53150e-12;
  parameter real cb62_cold = 1.53940e-12;
  parameter real cb62_hot = 1.53940e-12;
  parameter real cb63_cold = 1.54730e-12;
  parameter real cb63_hot = 1.54730e-12;

  real vdd, vth, band_cap, cold, hot, share, fine, c_mid, c_f, c_total, freq, phase, gain;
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
      0: begin cold = cb00_cold; hot = cb00_hot; end
      1: begin cold = cb01_cold; hot = cb01_hot; end
      2: begin cold = cb02_cold; hot = cb02_hot; end
      3: begin cold = cb03_cold; hot = cb03_hot; end
      4: begin cold = cb04_cold; hot = cb04_hot; end
      5: begin cold = cb05_cold; hot = cb05_hot; end
      6: begin cold = cb06_cold; hot = cb06_hot; end
      7: begin cold = cb07_cold; hot = cb07_hot; end
      8: begin cold = cb08_cold; hot = cb08_hot; end
      9: begin cold = cb09_cold; hot = cb09_hot; end
      10: begin cold = cb10_cold; hot = cb10_hot; end
      11: begin cold = cb11_cold; hot = cb11_hot; end
      12: begin cold = cb12_cold; hot = cb12_hot; end
      13: begin cold = cb13_cold; hot = cb13_hot; end
      14: begin cold = cb14_cold; hot = cb14_hot; end
      15: begin cold = cb15_cold; hot = cb15_hot; end
      16: begin cold = cb16_cold; hot = cb16_hot; end
      17: begin cold = cb17_cold; hot = cb17_hot; end
      18: begin cold = cb18_cold; hot = cb18_hot; end
      19: begin cold = cb19_cold; hot = cb19_hot; end
      20: begin cold = cb20_cold; hot = cb20_hot; end
      21: begin cold = cb21_cold; hot = cb21_hot; end
      22: begin cold = cb22_cold; hot = cb22_hot; end
      23: begin cold = cb23_cold; hot = cb23_hot; end
      24: begin cold = cb24_cold; hot = cb24_hot; end
      25: begin cold = cb25_cold; hot = cb25_hot; end
      26: begin cold = cb26_cold; hot = cb26_hot; end
      27: begin cold = cb27_cold; hot = cb27_hot; end
      28: begin cold = cb28_cold; hot = cb28_hot; end
      29: begin cold = cb29_cold; hot = cb29_hot; end
      30: begin cold = cb30_cold; hot = cb30_hot; end
      31: begin cold = cb31_cold; hot = cb31_hot; end
      32: begin cold = cb32_cold; hot = cb32_hot; end
      33: begin cold = cb33_cold; hot = cb33_hot; end
      34: begin cold = cb34_cold; hot = cb34_hot; end
      35: begin cold = cb35_cold; hot = cb35_hot; end
      36: begin cold = cb36_cold; hot = cb36_hot; end
      37: begin cold = cb37_cold; hot = cb37_hot; end
      38: begin cold = cb38_cold; hot = cb38_hot; end
      39: begin cold = cb39_cold; hot = cb39_hot; end
      40: begin cold = cb40_cold; hot = cb40_hot; end
      41: begin cold = cb41_cold; hot = cb41_hot; end
      42: begin cold = cb42_cold; hot = cb42_hot; end
      43: begin cold = cb43_cold; hot = cb43_hot; end
      44: begin cold = cb44_cold; hot = cb44_hot; end
      45: begin cold = cb45_cold; hot = cb45_hot; end
      46: begin cold = cb46_cold; hot = cb46_hot; end
      47: begin cold = cb47_cold; hot = cb47_hot; end
      48: begin cold = cb48_cold; hot = cb48_hot; end
      49: begin cold = cb49_cold; hot = cb49_hot; end
      50: begin cold = cb50_cold; hot = cb50_hot; end
      51: begin cold = cb51_cold; hot = cb51_hot; end
      52: begin cold = cb52_cold; hot = cb52_hot; end
      53: begin cold = cb53_cold; hot = cb53_hot; end
      54: begin cold = cb54_cold; hot = cb54_hot; end
      55: begin cold = cb55_cold; hot = cb55_hot; end
      56: begin cold = cb56_cold; hot = cb56_hot; end
      57: begin cold = cb57_cold; hot = cb57_hot; end
      58: begin cold = cb58_cold; hot = cb58_hot; end
      59: begin cold = cb59_cold; hot = cb59_hot; end
      60: begin cold = cb60_cold; hot = cb60_hot; end
      61: begin cold = cb61_cold; hot = cb61_hot; end
      62: begin cold = cb62_cold; hot = cb62_hot; end
      63: begin cold = cb63_cold; hot = cb63_hot; end
      default: begin cold = cb00_cold; hot = cb00_hot; end
    endcase
    share = (V(TEMP) + 40.0) / 165.0;
    band_cap = cold + (hot - cold) * share;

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
  end
endmodule
