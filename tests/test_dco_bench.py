import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402

LEAVES = """
.subckt dco_core VDD VSS TP TN EN
XMN1 TP TN tail VSS sg13_lv_nmos w=1u l=0.26u
XMS tail EN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends dco_core
.subckt dco_coarse TP TN C0 VDD VSS
XCA TP a0 cap_cmim w=3u l=3u
XMS0 a0 C0 b0 VSS sg13_lv_nmos w=6u l=0.13u  $ switch
.ends dco_coarse
"""

LEVEL = """
.subckt dco TP TN C0 C1 C2 C3 C4 C5 F0 F1 F2 F3 F4 F5 F6 F7 PTAT EN VDD VSS
XCORE VDD VSS TP TN en_d dco_core
XCOARSE TN TP c0_d VDD VSS dco_coarse
XDEN en_d EN VDD VSS sg13g2_buf_2
.ends dco
"""


def test_static_bits_put_the_code_on_the_right_bits():
    lines = dco.bit_sources("C", "c", 6, [(0.0, 0b100101)], 1.2).splitlines()
    values = [line.split()[-1] for line in lines if line.startswith("VC")]
    assert values == ["1.2", "0", "1.2", "0", "0", "1.2"]


def test_scheduled_bits_change_at_the_given_time():
    lines = dco.bit_sources("C", "c", 2, [(0.0, 0b01), (2e-9, 0b10)], 1.0).splitlines()
    assert lines[0] == "VC0 c0_src 0 pwl(0 1 2e-09 1 2.05e-09 0)"
    assert lines[2] == "VC1 c1_src 0 pwl(0 0 2e-09 0 2.05e-09 1)"


def test_bits_without_resistor_drive_the_inputs():
    text = dco.bit_sources("F", "f", 2, [(0.0, 2)], 1.2, resistor=False)
    assert text.splitlines() == ["VF0 f0 0 0", "VF1 f1 0 1.2"]


def test_bank_deck_turns_on_one_bit_a_copy():
    env = {"header": "h.spice", "netlist": "n.spice"}
    deck = dco.bank_deck(env, 1.2, 0.6, 4e9, "banks.data")
    coarse = [line for line in deck.splitlines() if line.startswith("XC")]
    fine = [line for line in deck.splitlines() if line.startswith("XF")]
    assert len(coarse) == dco.COARSE_BITS + 1 and len(fine) == dco.FINE_BITS + 1
    assert coarse[0].split()[3:9] == ["lo"] * 6
    assert coarse[3].split()[3:9] == ["lo", "lo", "hi", "lo", "lo", "lo"]
    assert fine[8].split()[3:11] == ["lo"] * 7 + ["hi"]
    # the two sides are driven in antiphase at half the differential amplitude
    assert "sin(0.6 0.6 4000000000.0 0 0 0)" in deck
    assert "sin(0.6 0.6 4000000000.0 0 0 180)" in deck


def test_tank_carries_every_load():
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.2}
    deck = dco.tank(env, [(0.0, 3)], [(0.0, 128)], "h.spice")
    for part in ("divider.sp", "outpath.sp", " divider\n", " outpath\n", "sg13g2_inv_1", "0.25p"):
        assert part in deck


def test_tank_gives_every_node_a_dc_path():
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.2}
    deck = dco.tank(env, [(0.0, 63)], [(0.0, 255)], "h.spice", rising_enable=False)
    options = [line for line in deck.splitlines() if line.lower().startswith(".option")]
    assert any("rshunt=1e9" in line for line in options)


def test_tank_devices_follow_both_levels():
    devices = dict((name, nodes) for name, *nodes in dco.tank_devices(LEAVES, LEVEL))
    assert devices["core/xcore.xmn1"] == ["tp", "tn", "xdco.xcore.tail", "0"]
    assert devices["core/xcore.xms"] == ["xdco.xcore.tail", "xdco.en_d", "0", "0"]
    # the coarse instance has TP and TN swapped on purpose
    assert devices["coarse/xcoarse.xms0"] == ["xdco.xcoarse.a0", "xdco.c0_d", "xdco.xcoarse.b0", "0"]
    assert len(devices) == 3


def test_tank_devices_fail_without_the_blocks():
    with pytest.raises(dco.MeasureError):
        dco.tank_devices(LEAVES, LEVEL.replace("dco_coarse", "other").replace("dco_core", "other"))
    with pytest.raises(dco.MeasureError):
        dco.tank_devices(LEAVES, "* no level here\n")
    with pytest.raises(dco.MeasureError):
        dco.tank_devices(LEAVES.replace("dco_core", "renamed"), LEVEL)


def test_header_at_moves_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models tt\n.temp 125.0\n.param vdd=1.2\n")
    moved = Path(dco.header_at({"header": str(header), "dir": tmp_path}, 27.0)).read_text()
    assert ".temp 27.0\n" in moved and "125" not in moved


def test_header_without_a_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models tt\n")
    with pytest.raises(dco.MeasureError):
        dco.header_at({"header": str(header), "dir": tmp_path}, 27.0)


def test_lock_band_is_nearest_the_target():
    inductance = 1.2e-9
    coarse = [6e-15 * 2 ** k for k in range(6)]
    fine = [0.19e-15 * 2 ** k for k in range(8)]
    c_fixed = 1 / ((2 * 3.14159265 * 4.0e9) ** 2 * inductance) - 20 * 6e-15 - 128 * 0.19e-15
    assert dco.lock_band(inductance, c_fixed, coarse, fine) == 20


def test_run_fails_loudly_without_a_data_file(tmp_path):
    env = {"dir": tmp_path}
    with pytest.raises(dco.MeasureError):
        dco.run(env, "broken", "* broken deck\nR1 a 0 1k\n.end\n")


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        dco.environment()
