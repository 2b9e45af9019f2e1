import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import out_measure  # noqa: E402

STEP = 2e-12
VDD = 1.2


def clock(time, rate, swing, delay=0.0):
    """A CML-like pair: each side swings by swing around 0.85 V, in opposite phase."""
    phase = np.sin(2 * np.pi * rate * (time - delay))
    return 0.85 + swing / 2 * phase, 0.85 - swing / 2 * phase


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def bench_waves(full_swing=0.7, half_swing=0.6, full_current=9e-3, half_current=8e-3):
    time = np.arange(0, 16e-9, STEP)
    half_rate = time >= 8e-9
    full_p, full_n = clock(time, 4e9, full_swing)
    half_p, half_n = clock(time, 2e9, half_swing)
    return {
        "time": time,
        "v(outp)": np.where(half_rate, half_p, full_p),
        "v(outn)": np.where(half_rate, half_n, full_n),
        "v(sel)": np.where(half_rate, VDD, 0.0),
        "v(vddout)": np.full_like(time, VDD),
        "i(vddout)": -np.where(half_rate, half_current, full_current),
    }


def run(tmp_path, columns, capsys, full="2e-9:7.5e-9", half="10e-9:16e-9"):
    path = tmp_path / "output_wave.txt"
    write_waves(path, columns)
    status = out_measure.main(["--waves", str(path), "--full-rate", full, "--half-rate", half])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def test_known_clocks(tmp_path, capsys):
    status, figures = run(tmp_path, bench_waves(), capsys)
    assert status == 0
    assert figures["f_out_4g_ghz"] == pytest.approx(4.0, abs=0.002)
    assert figures["f_out_2g_ghz"] == pytest.approx(2.0, abs=0.002)
    assert figures["swing_4g_v"] == pytest.approx(0.7, abs=0.005)
    assert figures["swing_2g_v"] == pytest.approx(0.6, abs=0.005)
    assert figures["power_mw"] == pytest.approx(10.8, rel=1e-3)
    assert figures["power_2g_mw"] == pytest.approx(9.6, rel=1e-3)
    assert figures["subharmonic_4g_dbc"] < -100


def test_swing_and_power_follow_their_mode(tmp_path, capsys):
    status, figures = run(tmp_path, bench_waves(0.5, 0.8, 7e-3, 11e-3), capsys)
    assert status == 0
    assert figures["swing_4g_v"] == pytest.approx(0.5, abs=0.005)
    assert figures["swing_2g_v"] == pytest.approx(0.8, abs=0.005)
    assert figures["power_mw"] == pytest.approx(8.4, rel=1e-3)
    assert figures["power_2g_mw"] == pytest.approx(13.2, rel=1e-3)


def test_swing_is_the_smaller_side(tmp_path, capsys):
    waves = bench_waves()
    waves["v(outn)"] = 0.85 + 0.5 * (waves["v(outn)"] - 0.85)
    status, figures = run(tmp_path, waves, capsys)
    assert status == 0
    assert figures["swing_4g_v"] == pytest.approx(0.35, abs=0.005)
    waves = bench_waves()
    waves["v(outp)"] = 0.85 + 0.5 * (waves["v(outp)"] - 0.85)
    status, figures = run(tmp_path, waves, capsys)
    assert figures["swing_4g_v"] == pytest.approx(0.35, abs=0.005)


def test_swing_is_the_smallest_cycle():
    time = np.arange(0, 4e-9, STEP)
    value = np.sin(2 * np.pi * 1e9 * time) * np.where(time < 2e-9, 1.0, 0.5)
    assert out_measure.swing(time, value, 0, 4e-9, 1e-9) == pytest.approx(1.0, abs=0.01)
    value = np.sin(2 * np.pi * 1e9 * time) * np.where(time < 2e-9, 0.5, 1.0)
    assert out_measure.swing(time, value, 0, 4e-9, 1e-9) == pytest.approx(1.0, abs=0.01)


def test_rising_crossings_only():
    time = np.arange(0, 2e-9, STEP)
    edges = out_measure.rising_crossings(time, np.sin(2 * np.pi * 1e9 * time - 0.1))
    assert edges == pytest.approx([0.1 / (2 * np.pi * 1e9) + n * 1e-9 for n in range(2)], abs=1e-13)


def test_swapped_select_fails(tmp_path, capsys):
    status, _ = run(tmp_path, bench_waves(), capsys, full="10e-9:16e-9", half="2e-9:7.5e-9")
    assert status == 1


def test_missing_edge_fails(tmp_path, capsys):
    waves = bench_waves()
    gap = (waves["time"] > 4e-9) & (waves["time"] < 4.3e-9)
    waves["v(outp)"][gap] = 1.2
    waves["v(outn)"][gap] = 0.5
    status, _ = run(tmp_path, waves, capsys)
    assert status == 1


def test_flat_output_fails(tmp_path, capsys):
    waves = bench_waves()
    waves["v(outp)"][:] = 0.9
    waves["v(outn)"][:] = 0.8
    status, _ = run(tmp_path, waves, capsys)
    assert status == 1


def test_missing_column_fails(tmp_path, capsys):
    waves = bench_waves()
    del waves["i(vddout)"]
    status, _ = run(tmp_path, waves, capsys)
    assert status == 1


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "output_wave.txt"
    path.write_text("time v(outp)\n0 0.8\n1e-12 nonsense\n")
    assert out_measure.main(["--waves", str(path), "--full-rate", "0:1", "--half-rate", "1:2"]) == 1
    assert out_measure.main(["--waves", str(tmp_path / "absent.txt"), "--full-rate", "0:1", "--half-rate", "1:2"]) == 1


def test_subharmonic_known_ratio(tmp_path, capsys):
    waves = bench_waves()
    time = waves["time"]
    spur = 0.01 * 0.35 * np.sin(2 * np.pi * 2e9 * time + 0.3) * (time < 8e-9)
    waves["v(outp)"] = waves["v(outp)"] + spur
    waves["v(outn)"] = waves["v(outn)"] - spur
    status, figures = run(tmp_path, waves, capsys)
    assert status == 0
    assert figures["subharmonic_4g_dbc"] == pytest.approx(-40.0, abs=0.3)


def test_tone_ratio_order_and_scale():
    time = np.arange(0, 4e-9, STEP)
    value = np.sin(2 * np.pi * 4e9 * time) + 0.1 * np.sin(2 * np.pi * 2e9 * time)
    assert out_measure.tone_ratio_db(time, value, 0, 4e-9, 4e9, 2e9) == pytest.approx(-20.0, abs=0.1)
    assert out_measure.tone_ratio_db(time, value, 0, 4e-9, 2e9, 4e9) == pytest.approx(20.0, abs=0.1)
    with pytest.raises(out_measure.MeasurementError):
        out_measure.tone_ratio_db(time, value, 0, 0.8e-9, 4e9, 2e9)
