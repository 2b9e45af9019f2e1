"""Tests for the divider testbench's edge counting."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import div_edges  # noqa: E402

VDD = 1.2
F_IN = 4.0e9


def divided_clock(time, ratio, delay=0.37e-9, duty=0.5):
    period = ratio / F_IN
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < duty, VDD, 0.0)


def write_run(path, ratio=32, stop=60e-9, duty=0.5, converter_duty=0.5, swap_tank=False):
    time = np.arange(0, stop, 1e-12)
    tank = 0.4 * np.sin(2 * np.pi * F_IN * time)
    tank_p, tank_n = 0.6 + tank, 0.6 - tank
    if swap_tank:
        tank_p, tank_n = tank_n, tank_p
    columns = [time, tank_p, tank_n, divided_clock(time, ratio, duty=duty), divided_clock(time, 4, duty=converter_duty)]
    np.savetxt(path, np.column_stack(columns))
    return path


# crossings
def test_crossings_interpolate_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(div_edges.crossings(time, value, 0.25), [0.25, 2.25])
    assert np.allclose(div_edges.crossings(time, value, 0.25, rising=False), [1.75])


def test_period_of_known_clock():
    time = np.arange(0, 40e-9, 1e-12)
    edges = div_edges.crossings(time, divided_clock(time, 32), VDD / 2)
    assert div_edges.mean_period(edges) == pytest.approx(8e-9, rel=1e-4)


# division ratio
def test_ratio_32_from_known_signal(tmp_path):
    ratio, duty = div_edges.check_run(write_run(tmp_path / "run.dat"), VDD, 10e-9)
    assert ratio == 32
    assert duty == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("wrong", [16, 64])
def test_factor_of_two_is_seen(tmp_path, wrong):
    stop = 10e-9 + 6 * wrong / F_IN
    ratio, _ = div_edges.check_run(write_run(tmp_path / "run.dat", ratio=wrong, stop=stop), VDD, 10e-9)
    assert ratio == wrong


def test_one_odd_cycle_is_reported_in_either_order():
    input_edges = np.arange(0, 200) * 1.0
    for odd in ([0, 32, 64, 97, 129, 161], [0, 33, 65, 97, 129, 161]):
        assert div_edges.division_ratio(input_edges + 0.5, np.array(odd, float) + 1, 4, 32) == 33
    for odd in ([0, 32, 64, 95, 127, 159], [0, 31, 63, 95, 127, 159]):
        assert div_edges.division_ratio(input_edges + 0.5, np.array(odd, float) + 1, 4, 32) == 31


def test_output_edge_drifting_across_an_input_edge_still_counts_32():
    period = 1 / F_IN
    input_edges = np.arange(0, 200) * period
    drift = np.array([-0.9, -0.4, -0.1, 0.1, 0.4]) * 1e-12
    output_edges = 3 * period + np.arange(5) * 32 * period + drift
    assert list(div_edges.counts_per_cycle(input_edges, output_edges)) == [32, 32, 32, 32]
    assert div_edges.division_ratio(input_edges, output_edges, 4, 32) == 32


@pytest.mark.parametrize("length, count", [(32.4, 33), (31.6, 31), (32.2, 32), (16.0, 16)])
def test_cycle_off_a_whole_count_reads_away_from_32(length, count):
    period = 1 / F_IN
    input_edges = np.arange(0, 300) * period + 0.3 * period
    output_edges = period * np.cumsum([1.0, 32.0, length, 32.0, 32.0])
    assert div_edges.division_ratio(input_edges, output_edges, 4, 32) == count


def test_output_edge_just_past_the_last_input_edge_counts():
    input_edges = np.arange(0, 161) * 1.0
    assert div_edges.division_ratio(input_edges, np.arange(0.1, 161, 32), 4, 32) == 32
    assert div_edges.division_ratio(input_edges, np.arange(0.1, 161, 32) + 0.8, 4, 32) == 32


def test_input_ending_early_fails():
    input_edges = np.arange(0, 100) * 1.0
    with pytest.raises(div_edges.MeasureError):
        div_edges.counts_per_cycle(input_edges, np.arange(0.5, 161, 32))


def test_unsteady_input_fails():
    input_edges = np.cumsum(np.tile([1.0, 1.5], 100))
    with pytest.raises(div_edges.MeasureError):
        div_edges.counts_per_cycle(input_edges, np.array([2.0, 50.0, 98.0]))


def test_too_few_output_cycles_fail(tmp_path):
    with pytest.raises(div_edges.MeasureError):
        div_edges.check_run(write_run(tmp_path / "run.dat", stop=30e-9), VDD, 10e-9)


# duty cycle
def test_duty_cycle_tells_high_from_low(tmp_path):
    _, duty = div_edges.check_run(write_run(tmp_path / "run.dat", converter_duty=0.45), VDD, 10e-9)
    assert duty == pytest.approx(45.0, abs=0.1)
    _, duty = div_edges.check_run(write_run(tmp_path / "run.dat", converter_duty=0.55), VDD, 10e-9)
    assert duty == pytest.approx(55.0, abs=0.1)


def test_swapped_tank_keeps_the_count(tmp_path):
    ratio, _ = div_edges.check_run(write_run(tmp_path / "run.dat", swap_tank=True), VDD, 10e-9)
    assert ratio == 32


# bad input
def test_missing_file_fails(tmp_path):
    with pytest.raises(div_edges.MeasureError):
        div_edges.check_run(tmp_path / "absent.dat", VDD, 10e-9)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 0.6 0.6 0\n1e-12 nan x\n")
    with pytest.raises(div_edges.MeasureError):
        div_edges.check_run(path, VDD, 10e-9)


def test_flat_divider_output_fails(tmp_path):
    path = write_run(tmp_path / "run.dat")
    data = np.loadtxt(path)
    data[:, 3] = 0.0
    np.savetxt(path, data)
    with pytest.raises(div_edges.MeasureError):
        div_edges.check_run(path, VDD, 10e-9)


def test_command_line_exits_non_zero_on_bad_input(tmp_path):
    (tmp_path / "run.dat").write_text("garbage\n")
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "div_edges.py"), "1.2", "10e-9", str(tmp_path / "run.dat")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "div_ratio" not in result.stdout


def test_command_line_prints_figures(tmp_path):
    names = [write_run(tmp_path / f"div_{name}.dat") for name in ("4g0", "4g6", "3g5")]
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "div_edges.py"), "1.2", "10e-9", *map(str, names)],
        capture_output=True, text=True, check=True)
    assert "div_ratio = 32" in result.stdout
    assert "fmax_ok = 1" in result.stdout


def test_post_step_reads_the_run_folder(tmp_path):
    for name in ("4g0", "4g6", "3g5"):
        write_run(tmp_path / f"div_{name}.dat", ratio=32 if name != "3g5" else 16, stop=60e-9)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "div_edges.py")],
        capture_output=True, text=True, env=environment, check=True)
    assert "div_ratio = 32" in result.stdout
    assert "fmax_ok = 0" in result.stdout
