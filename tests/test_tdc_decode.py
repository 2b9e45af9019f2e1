import os
import random
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import tdc_decode  # noqa: E402
from tdc_decode import (CODE_OFFSET, DEFAULT_SECH, DEFAULT_SECL, FLAG_BASE, LAP_BITS, LAP5_BIT,  # noqa: E402
                        ODD_CORRECTION, PHASE, RAW_WIDTH, STEPS_PER_EVENT, constants, decode, valid)

STATE = {phase: state for state, phase in PHASE.items()}


def raw_word(diagonal, first_win, lag, noise=None):
    """Raw word of a conversion that raced this diagonal and won from H event first_win on, with the
    stop closing the sampler clocks lag events after the first win's own sample. Flags off the
    diagonal get random bits from noise, which the decoder must ignore."""
    phase = diagonal % 6
    raw = sum(level << k for k, level in enumerate(STATE[phase]))
    if diagonal >= 5:
        raw |= 1 << LAP5_BIT
    if noise is not None:
        for source_l in range(6):
            for source_h in range(6):
                if (source_l - source_h) % 6 != phase and noise.getrandbits(1):
                    raw |= 1 << (FLAG_BASE + 6 * source_l + source_h)

    # pair m is sampled at H event m + 1, and each column keeps its latest sample
    sampled = first_win + lag
    for column in range(6):
        pairs = [m for m in range(sampled) if m % 6 == column]
        if pairs and pairs[-1] >= first_win:
            raw |= 1 << (FLAG_BASE + 6 * ((column + diagonal) % 6) + column)
    for event, position in LAP_BITS.items():
        if event <= sampled:
            raw |= 1 << position
    return raw


def expected(diagonal, first_win, k=STEPS_PER_EVENT, odd=ODD_CORRECTION):
    value = k * diagonal + first_win - CODE_OFFSET - (odd if diagonal % 2 else 0)
    return max(0, min(63, value))


@pytest.mark.parametrize("diagonal", range(0, 9))
@pytest.mark.parametrize("first_win", [0, 1, 2, 3, 5, 6, 8, 11, 12, 14, 17])
@pytest.mark.parametrize("lag", [1, 2, 3])
def test_known_conversions(diagonal, first_win, lag):
    noise = random.Random(diagonal * 1000 + first_win * 10 + lag)
    assert decode(raw_word(diagonal, first_win, lag, noise), 0, 1) == expected(diagonal, first_win)


def test_one_more_win_adds_one():
    for first_win in range(1, 15):
        assert decode(raw_word(2, first_win, 2), 0, 1) - decode(raw_word(2, first_win - 1, 2), 0, 1) == 1


def test_next_diagonal_adds_k():
    assert decode(raw_word(3, 4, 2), 0, 1) - decode(raw_word(2, 4, 2), 0, 1) == STEPS_PER_EVENT - ODD_CORRECTION
    assert decode(raw_word(4, 4, 2), 0, 1) - decode(raw_word(3, 4, 2), 0, 1) == STEPS_PER_EVENT + ODD_CORRECTION


def test_lap_flags_place_the_win():
    # the same column in the first and second lap of H differs by six codes, not zero or twelve
    assert decode(raw_word(1, 9, 2), 0, 1) - decode(raw_word(1, 3, 2), 0, 1) == 6
    assert decode(raw_word(1, 13, 1), 0, 1) - decode(raw_word(1, 7, 1), 0, 1) == 6


def test_early_no_stop_and_bad_words():
    raw = raw_word(1, 3, 2)
    assert decode(raw, 1, 1) == -64
    assert decode(raw, 1, 0) == -64
    assert decode(raw, 0, 0) == 64
    assert decode(0, 0, 1) == 64
    assert decode(0b111, 0, 1) == 64
    no_run = sum(level << k for k, level in enumerate(STATE[2]))
    assert decode(no_run, 0, 1) == 64
    every_flag = no_run | sum(1 << (FLAG_BASE + k) for k in range(36))
    assert decode(every_flag, 0, 1) == 64
    # stopped words that decode to nothing are not valid; EARLY and a missing stop are
    assert [valid(word, 0, 1) for word in (0, 0b111, no_run, every_flag)] == [False] * 4
    assert valid(raw, 1, 1) and valid(raw, 0, 0) and valid(raw, 0, 1)


def with_state_of(raw, diagonal):
    """The same word with the L state (and LAP5) of another diagonal, as a metastable L state sample
    leaves it."""
    raw &= ~0b1111
    raw |= sum(level << k for k, level in enumerate(STATE[diagonal % 6]))
    if diagonal >= 5:
        raw |= 1 << LAP5_BIT
    return raw


@pytest.mark.parametrize("diagonal", range(1, 9))
def test_state_one_event_behind_reads_the_next_diagonal(diagonal):
    # the stop acted on d at its first wins, the state samplers missed L event d
    for first_win in (0, 1, 2):
        for lag in (1, 2, 3):
            word = raw_word(diagonal, first_win, lag)
            assert decode(with_state_of(word, diagonal - 1), 0, 1) == expected(diagonal, first_win)
            assert valid(with_state_of(word, diagonal - 1), 0, 1)


@pytest.mark.parametrize("diagonal", range(0, 8))
def test_state_one_event_ahead_reads_the_previous_diagonal(diagonal):
    # the stop acted on d at its last wins, the state samplers already saw L event d + 1, on whose
    # diagonal H has won every race by then
    for first_win in (8, 9, 10):
        word = raw_word(diagonal, first_win, 3)
        ahead = with_state_of(word, diagonal + 1)
        for column in range(6):
            ahead |= 1 << (FLAG_BASE + 6 * ((column + diagonal + 1) % 6) + column)
        assert decode(ahead, 0, 1) == expected(diagonal, first_win)


def test_metastable_state_word_of_the_tdc_bench():
    # two words of an earlier local run of the tdc bench at ss (schematic): P3 was read high at 319.5 ps,
    # so the state says L event 1 while the flags are those of diagonal 2, as at 339.5 ps one step later
    read_late, read_right = 0x01870c10066, 0x01870c10062
    assert decode(read_right, 0, 1) == 2 * STEPS_PER_EVENT
    assert decode(read_late, 0, 1) == 2 * STEPS_PER_EVENT
    assert decode(read_late, 0, 1, k=10, odd=4) == 20


def test_clamps():
    assert decode(raw_word(0, 0, 1), 0, 1) == 0
    assert decode(raw_word(8, 14, 2), 0, 1) == 63


def rtl_codes(words):
    """Code and valid of rtl/tdc_decode.sv for each (raw, early, done, k, odd)."""
    build = os.path.join(ROOT, "build", "tests", "tdc_decode")
    os.makedirs(build, exist_ok=True)
    with open(os.path.join(build, "words.hex"), "w") as handle:
        for raw, early, done, k, odd in words:
            handle.write(f"{(raw << 11) | (early << 10) | (done << 9) | (k << 4) | odd:x}\n")
    bench = os.path.join(build, "bench.sv")
    with open(bench, "w") as handle:
        handle.write(f"""`include "tdc_raw.svh"
module bench;
  logic [`TDC_RAW_W+10:0] words [0:{len(words) - 1}];
  logic [`TDC_RAW_W-1:0] raw;
  logic early, done;
  logic [4:0] k;
  logic [3:0] odd;
  logic signed [7:0] code;
  logic valid;
  tdc_decode dut (.raw(raw), .early(early), .done(done), .steps_per_event(k), .odd_correction(odd),
                  .code(code), .valid(valid));
  initial begin
    $readmemh("{os.path.join(build, 'words.hex')}", words);
    for (int n = 0; n < {len(words)}; n++) begin
      {{raw, early, done, k, odd}} = words[n];
      #1 $display("%0d %0d", code, valid);
    end
  end
endmodule
""")
    binary = os.path.join(build, "bench.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-o", binary, bench,
                    os.path.join(ROOT, "rtl", "tdc_decode.sv")], check=True)
    result = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
    codes = [tuple(int(field) for field in line.split()) for line in result.stdout.splitlines()]
    assert len(codes) == len(words), result.stdout + result.stderr
    return codes


# K and odd correction of every table row, and a few beyond it
DECODER_CONSTANTS = [(24, 10), (12, 5), (8, 3), (6, 2), (10, 4), (11, 5), (31, 15)]


def test_rtl_matches_python():
    generator = random.Random(7)
    words = []
    for k, odd in DECODER_CONSTANTS:
        words += [(raw_word(d, m, lag, generator), 0, 1, k, odd) for d in range(0, 11) for m in (0, 4, 7, 11, 16)
                  for lag in (1, 3)]
        words += [(with_state_of(raw_word(d, 1, 2), d - 1), 0, 1, k, odd) for d in range(1, 11)]
    words += [(generator.getrandbits(RAW_WIDTH), generator.getrandbits(1), generator.getrandbits(1))
              + generator.choice(DECODER_CONSTANTS) for _ in range(400)]
    words += [(0x01870c10066, 0, 1, 12, 5), (0, 0, 0, 12, 5), (0, 0, 1, 12, 5), ((1 << RAW_WIDTH) - 1, 0, 1, 12, 5)]
    assert rtl_codes(words) == [(decode(raw, early, done, k, odd), int(valid(raw, early, done)))
                                for raw, early, done, k, odd in words]


def rtl_constants():
    """(K, odd, legal) of rtl/tdc_constants.sv for every pair of 5-bit section codes, SECL major."""
    build = os.path.join(ROOT, "build", "tests", "tdc_constants")
    os.makedirs(build, exist_ok=True)
    bench = os.path.join(build, "bench.sv")
    with open(bench, "w") as handle:
        handle.write("""module bench;
  logic [4:0] secl, sech, k;
  logic [3:0] odd;
  logic legal;
  tdc_constants dut (.secl(secl), .sech(sech), .steps_per_event(k), .odd_correction(odd), .legal(legal));
  initial
    for (int pair = 0; pair < 1024; pair++) begin
      {secl, sech} = 10'(pair);
      #1 $display("%0d %0d %0d %0d %0d", secl, sech, k, odd, legal);
    end
endmodule
""")
    binary = os.path.join(build, "bench.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, bench, os.path.join(ROOT, "rtl", "tdc_constants.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
    return [tuple(int(field) for field in line.split()) for line in result.stdout.splitlines()]


def test_constants_rtl_matches_python():
    rows = rtl_constants()
    assert len(rows) == 1024
    python = [(secl, sech) + tuple(int(value) for value in constants(secl, sech))
              for secl in range(32) for sech in range(32)]
    assert rows == python


def test_constants_table():
    assert (STEPS_PER_EVENT, ODD_CORRECTION) == constants(DEFAULT_SECL, DEFAULT_SECH)[:2]
    assert constants(DEFAULT_SECL, DEFAULT_SECH)[2]
    legal = {(secl, sech) for secl in range(32) for sech in range(32) if constants(secl, sech)[2]}
    assert (16, 17) in legal and (27, 31) in legal and (30, 31) in legal
    assert not {(15, 16), (24, 24), (24, 23), (24, 29), (0, 2)} & legal
    assert len(legal) == 4 * 15 - 3 - 2 - 1
    # K falls as the rings' difference grows, and the correction stays below K
    table = [constants(16, 16 + delta)[:2] for delta in range(1, 5)]
    assert [k for k, _ in table] == sorted((k for k, _ in table), reverse=True)
    assert all(0 < odd < k for k, odd in table)


def test_raw_width_matches_header():
    with open(os.path.join(ROOT, "rtl", "tdc_raw.svh")) as handle:
        assert f"`define TDC_RAW_W {tdc_decode.RAW_WIDTH}" in handle.read()


def ideal_word(interval, tau_l=90e-12, tau_h=81e-12, complement=20e-12, clock_gate=30e-12, latency=100e-12):
    """Raw word of an ideal TDC of this architecture: rings with constant stage delays, the H side
    seen one complement late by the unlike-edge latches, and a stop that closes the gated sampler
    clocks a fixed latency after the first win is sampled."""
    def l_event(i):
        return i * tau_l

    def h_event(j):
        return interval + j * tau_h

    def clock(j):
        return h_event(j) + (complement if j % 2 == 0 else 0.0) + clock_gate

    count = int(interval // tau_l) + 1
    phase = (count - 1) % 6
    raw = sum(level << k for k, level in enumerate(STATE[phase]))
    if count >= 6:
        raw |= 1 << LAP5_BIT
    stop = None
    for m in range(40):
        sample = clock(m + 1)
        if stop is not None and sample > stop:
            break
        for source_l in range(6):
            seen = h_event(m) + (0.0 if (source_l - m) % 2 == 0 else complement)
            last = int(seen // tau_l)
            while last >= 0 and last % 6 != source_l:
                last -= 1
            l_won = last >= 0 and l_event(last) + 3 * tau_l > sample
            position = FLAG_BASE + 6 * source_l + m % 6
            raw = raw & ~(1 << position) | (0 if l_won else 1 << position)
        if stop is None and flag_set(raw, (m + phase) % 6, m % 6):
            stop = sample + latency
    for event, position in LAP_BITS.items():
        if clock(event) < stop:
            raw |= 1 << position
    return raw


def flag_set(raw, source_l, source_h):
    return (raw >> (FLAG_BASE + 6 * source_l + source_h)) & 1


@pytest.mark.parametrize("latency", [40e-12, 100e-12, 160e-12])
@pytest.mark.parametrize("complement", [10e-12, 20e-12])
def test_ideal_tdc_codes_rise_one_step_at_a_time(latency, complement):
    # D = 9 ps and k = 10; the decoder takes K = 10 and the complement in whole steps
    odd = round(complement / 9e-12)
    codes = [decode(ideal_word(t * 1e-12, complement=complement, latency=latency), 0, 1, k=10, odd=odd)
             for t in range(0, 500, 1)]
    steps = set(b - a for a, b in zip(codes, codes[1:]))
    assert steps <= {0, 1}
    assert 9 * (codes[-1] - codes[0]) == pytest.approx(500, abs=25)


# Ring delays measured at two section pairs (schematic, median event spacing): k = 9.44 at 22/24 tt and
# k = 10.29 at 29/31 ss
RINGS = {9.4: (118.0e-12, 105.5e-12), 10.3: (136.8e-12, 123.5e-12)}


def largest_fall(codes, step):
    """Largest drop of the code below an earlier one, and the interval where it occurs."""
    worst, where, top = 0, None, codes[0]
    for n, code in enumerate(codes):
        if top - code > worst:
            worst, where = top - code, n * step
        top = max(top, code)
    return worst, where


@pytest.mark.parametrize("ring_ratio", sorted(RINGS))
@pytest.mark.parametrize("steps_per_event", [10, 11])
@pytest.mark.parametrize("complement", [10e-12, 20e-12])
def test_codes_fall_only_when_k_exceeds_K(ring_ratio, steps_per_event, complement):
    tau_l, tau_h = RINGS[ring_ratio]
    step_ps = tau_l - tau_h
    odd = round(complement / step_ps)
    step = 0.5e-12
    codes = [decode(ideal_word(n * step, tau_l=tau_l, tau_h=tau_h, complement=complement), 0, 1,
                    k=steps_per_event, odd=odd) for n in range(1400)]
    codes = codes[:codes.index(63)] if 63 in codes else codes
    assert len(codes) > 800
    fall, where = largest_fall(codes, step)
    if steps_per_event < tau_l / step_ps:
        # one code lost at a change of diagonal, where H needs more than K events to catch L
        assert fall == 1
        assert abs(where / tau_l - round(where / tau_l)) * tau_l < step_ps
    else:
        assert fall == 0


def logic_top_codes(words, sections=(DEFAULT_SECL, DEFAULT_SECH)):
    """Codes that farlock_logic hands to its core, one per REF falling edge, for these captured words."""
    build = os.path.join(ROOT, "build", "tests", "logic_top_hold")
    os.makedirs(build, exist_ok=True)
    bench = os.path.join(build, "bench.sv")
    lines = "\n".join(f"    raw = {RAW_WIDTH}'h{raw:x}; early = {early}; done = {done}; cycle();"
                      for raw, early, done in words)
    with open(bench, "w") as handle:
        handle.write(f"""`timescale 1ns/1ps
`include "tdc_raw.svh"
module bench;
  logic ref_clk = 1'b1, rst_n = 1'b1;
  logic [`TDC_RAW_W-1:0] raw = '0;
  logic early = 1'b0, done = 1'b0;
  logic [7:0] rdata, fine;
  logic [5:0] coarse;
  logic [4:0] secl, sech;
  logic lock, div2_sel, tdc_rstb;
  farlock_logic #(.SECL_DEFAULT(5'd{sections[0]}), .SECH_DEFAULT(5'd{sections[1]})) dut (.ref_clk(ref_clk), .rst_n(rst_n), .tdc_raw(raw), .tdc_early(early), .tdc_done(done),
    .reg_addr(8'h01), .reg_wdata(8'h00), .reg_we(1'b0), .reg_rdata(rdata), .coarse(coarse), .fine(fine),
    .lock(lock), .div2_sel(div2_sel), .secl(secl), .sech(sech), .tdc_rstb(tdc_rstb));
  // the word is captured on one falling edge and its code read before the next
  task automatic cycle();
    #1 ref_clk = 1'b0;
    #3 $display("%0d", dut.tdc_code);
    #1 ref_clk = 1'b1;
  endtask
  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
{lines}
    $finish(0);
  end
endmodule
""")
    binary = os.path.join(build, "bench.vvp")
    sources = [os.path.join(ROOT, "rtl", name) for name in sorted(os.listdir(os.path.join(ROOT, "rtl")))
               if name.endswith(".sv")]
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-o", binary, bench] + sources, check=True)
    result = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
    return [int(line) for line in result.stdout.split()]


def test_logic_top_keeps_the_previous_code_for_an_invalid_word():
    state_2 = sum(level << k for k, level in enumerate(STATE[2]))
    undecodable = state_2 | sum(1 << (FLAG_BASE + k) for k in range(36))
    words = [(undecodable, 0, 1),            # before any conversion: +64
             (raw_word(2, 3, 2), 0, 1),      # 29
             (undecodable, 0, 1),            # 29 again
             (undecodable, 0, 1),            # and again
             (raw_word(1, 9, 2), 0, 1),      # 19
             (0, 0, 0),                      # no stop: +64, a valid code
             (undecodable, 0, 1),            # +64 kept
             (raw_word(3, 2, 2), 1, 1),      # EARLY: -64
             (undecodable, 0, 1)]            # -64 kept
    assert (expected(2, 3), expected(1, 9)) == (29, 19)
    assert logic_top_codes(words) == [64, 29, 29, 29, 19, 64, 64, -64, -64]


def test_logic_top_decodes_with_the_constants_of_its_sections():
    k, odd, legal = constants(22, 23)
    assert legal and (k, odd) != (STEPS_PER_EVENT, ODD_CORRECTION)
    words = [(raw_word(2, 3, 2), 0, 1), (raw_word(1, 9, 2), 0, 1)]
    assert logic_top_codes(words, (22, 23)) == [expected(2, 3, k, odd), expected(1, 9, k, odd)]
