import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from tdc_rawfile import read_raw  # noqa: E402


def write(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}",
              "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.asarray(table, dtype="<f8").tobytes())


def test_reads_vectors(tmp_path):
    path = tmp_path / "a.raw"
    write(path, ["time", "v(ref)", "V(Done)"], [[0, 0.0, 1.2], [1e-9, 1.2, 0.0], [2e-9, 0.6, 0.3]])
    data = read_raw(str(path))
    assert list(data) == ["time", "v(ref)", "v(done)"]
    assert data["v(ref)"][1] == 1.2
    assert data["v(done)"][2] == 0.3


def test_short_file_fails(tmp_path):
    path = tmp_path / "b.raw"
    write(path, ["time", "v(ref)"], [[0, 0.0], [1e-9, 1.2]], points=5)
    with pytest.raises(ValueError):
        read_raw(str(path))


def test_text_file_fails(tmp_path):
    path = tmp_path / "c.raw"
    path.write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        read_raw(str(path))
