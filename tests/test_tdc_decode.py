import os
import random
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import tdc_decode  # noqa: E402
from tdc_decode import ODD_CORRECTION, PHASE, RAW_WIDTH, STEPS_PER_EVENT, CODE_OFFSET, decode  # noqa: E402

STATE = {phase: state for state, phase in PHASE.items()}


def ring_fields(events):
    """Lap count and tap bits of a ring that has made this many events."""
    phase = (events - 1) % 6
    count = (events + 3 - (phase - 2) % 6) // 6
    taps = sum((1 - level) << k for k, level in enumerate(STATE[phase]))
    return count & 7, taps


def raw_word(diagonal, first_win, lag, lead=0, sampled=None):
    """Raw word of a conversion that raced this diagonal, won at H event first_win and froze lag
    H events later, with L one event further on when lead is 1."""
    events_h = first_win + lag
    events_l = diagonal + events_h + lead
    count_h, taps_h = ring_fields(events_h)
    count_l, taps_l = ring_fields(events_l)
    phase = diagonal % 6 if sampled is None else sampled
    sample = sum((1 - level) << k for k, level in enumerate(STATE[phase]))
    raw = count_h | taps_h << 3 | count_l << 6 | taps_l << 9 | sample << 12
    for h in range(first_win, events_h):
        raw |= 1 << (15 + 6 * ((diagonal + h) % 6) + h % 6)
    return raw


def expected(diagonal, first_win):
    value = STEPS_PER_EVENT * diagonal + first_win - CODE_OFFSET + (ODD_CORRECTION if diagonal % 2 else 0)
    return max(0, min(63, value))


@pytest.mark.parametrize("diagonal", [-1, 0, 1, 2, 3, 4])
@pytest.mark.parametrize("first_win", [0, 1, 5, 12])
@pytest.mark.parametrize("lag", [1, 3, 6])
@pytest.mark.parametrize("lead", [0, 1])
def test_known_conversions(diagonal, first_win, lag, lead):
    raw = raw_word(diagonal, first_win, lag, lead)
    assert decode(raw, 0, 1) == expected(diagonal, first_win)


def test_one_more_step_adds_one():
    assert decode(raw_word(2, 6, 3), 0, 1) - decode(raw_word(2, 5, 3), 0, 1) == 1
    assert decode(raw_word(2, 5, 3), 0, 1) - decode(raw_word(1, 5, 3), 0, 1) == STEPS_PER_EVENT - ODD_CORRECTION


def test_early_and_no_stop():
    raw = raw_word(1, 3, 2)
    assert decode(raw, 1, 1) == -64
    assert decode(raw, 1, 0) == -64
    assert decode(raw, 0, 0) == 64


def test_clamps():
    assert decode(raw_word(-1, 0, 2), 0, 1) == 0
    assert decode(raw_word(6, 0, 2), 0, 1) == 63


def rtl_codes(words):
    build = os.path.join(ROOT, "build", "tests", "tdc_decode")
    os.makedirs(build, exist_ok=True)
    with open(os.path.join(build, "words.hex"), "w") as handle:
        for raw, early, done in words:
            handle.write(f"{(raw << 2) | (early << 1) | done:x}\n")
    bench = os.path.join(build, "bench.sv")
    with open(bench, "w") as handle:
        handle.write(f"""`include "tdc_raw.svh"
module bench;
  logic [`TDC_RAW_W+1:0] words [0:{len(words) - 1}];
  logic [`TDC_RAW_W-1:0] raw;
  logic early, done;
  logic signed [7:0] code;
  tdc_decode dut (.raw(raw), .early(early), .done(done), .code(code));
  initial begin
    $readmemh("{os.path.join(build, 'words.hex')}", words);
    for (int k = 0; k < {len(words)}; k++) begin
      {{raw, early, done}} = words[k];
      #1 $display("%0d", code);
    end
  end
endmodule
""")
    binary = os.path.join(build, "bench.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-o", binary, bench,
                    os.path.join(ROOT, "rtl", "tdc_decode.sv")], check=True)
    result = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
    return [int(line) for line in result.stdout.split()]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_rtl_matches_python():
    generator = random.Random(7)
    words = [(raw_word(d, m, lag, lead), 0, 1) for d in range(-1, 6) for m in (0, 4, 11) for lag in (2, 6) for lead in (0, 1)]
    words += [(generator.getrandbits(RAW_WIDTH), generator.getrandbits(1), generator.getrandbits(1)) for _ in range(300)]
    words += [(0, 0, 0), (0, 0, 1), ((1 << RAW_WIDTH) - 1, 0, 1)]
    assert rtl_codes(words) == [decode(raw, early, done) for raw, early, done in words]


def test_raw_width_matches_header():
    with open(os.path.join(ROOT, "rtl", "tdc_raw.svh")) as handle:
        assert f"`define TDC_RAW_W {tdc_decode.RAW_WIDTH}" in handle.read()
