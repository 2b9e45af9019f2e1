import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402


def test_bit_sources_put_the_code_on_the_right_bits():
    lines = dco.bit_sources("C", 0b100101, 6, "c").splitlines()
    levels = [line.split()[-1] for line in lines if line.startswith("VC")]
    assert levels == ["{vdd*1}", "{vdd*0}", "{vdd*1}", "{vdd*0}", "{vdd*0}", "{vdd*1}"]


def test_driven_deck_turns_on_one_bit_a_copy():
    env = {"header": "h.spice", "netlist": "n.spice"}
    deck = dco.driven_deck(env, 1.2, 0.6, 4e9, "banks.data")
    coarse = [line for line in deck.splitlines() if line.startswith("XC")]
    fine = [line for line in deck.splitlines() if line.startswith("XF")]
    assert len(coarse) == dco.COARSE_BITS + 1 and len(fine) == dco.FINE_BITS + 1
    assert coarse[0].split()[3:9] == ["lo"] * 6
    assert coarse[3].split()[3:9] == ["lo", "lo", "hi", "lo", "lo", "lo"]
    assert fine[8].split()[3:11] == ["lo"] * 7 + ["hi"]
    # the two sides are driven in antiphase at half the differential amplitude
    assert "sin(0.6 0.6 4000000000.0 0 0 0)" in deck
    assert "sin(0.6 0.6 4000000000.0 0 0 180)" in deck


def test_run_fails_loudly_without_a_data_file(tmp_path):
    env = {"dir": tmp_path}
    with pytest.raises(dco.MeasureError):
        dco.run(env, "broken", "* broken deck\nR1 a 0 1k\n.end\n")


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        dco.environment()
