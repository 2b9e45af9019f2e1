import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop_bench as loop  # noqa: E402
from model import blocks  # noqa: E402
from model.waves import MeasureError  # noqa: E402


def clock_pairs(first, count, period=8e-9):
    """Two clock edges a conversion, 4 ns apart, one conversion a period."""
    rises = first + np.arange(count) * period
    return np.sort(np.concatenate([rises, rises + period / 2]))


def test_stage_delays_known_answer():
    clock = clock_pairs(10e-9, 3)
    div = clock[::2] + np.array([210e-12, 225e-12, 225e-12])
    assert blocks.stage_delays(clock, div) == pytest.approx([210e-12, 225e-12, 225e-12])


def test_stage_delays_fail_on_the_wrong_half_of_the_cycle():
    clock = clock_pairs(10e-9, 3)
    with pytest.raises(MeasureError):
        blocks.stage_delays(clock, clock[1::2] + 225e-12)


@pytest.mark.parametrize("case", ["missing div", "missing clock", "none"])
def test_stage_delays_fail_on_a_missing_edge(case):
    clock = clock_pairs(10e-9, 3)
    div = clock[::2] + 225e-12
    if case == "missing div":
        div = div[:-1]
    elif case == "missing clock":
        clock = clock[1:]
    else:
        clock, div = clock[:0], div[:0]
    with pytest.raises(MeasureError):
        blocks.stage_delays(clock, div)


def test_wire_load_is_read_from_the_divider():
    assert blocks.wire_load("DIV") == "40f"
    with pytest.raises(RuntimeError):
        blocks.wire_load("NOWIRE")


def test_acquire_time_matches_the_harness():
    # REF source delay of a short transistor run at tt, whose START rose at 50.78 ns (bridge and
    # logic delays after the falling edge at 50.67 ns)
    ref_delay = 6.6663e-9
    assert loop.handover_time(ref_delay) == pytest.approx(26.6663e-9)
    assert loop.acquire_time(ref_delay) == pytest.approx(50.6663e-9)
    assert loop.stop_time(ref_delay, 5) == pytest.approx(84.6663e-9)
    assert loop.handover_time(1e-9) == pytest.approx(29e-9)
