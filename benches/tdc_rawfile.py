"""Reader for ngspice binary raw files (real transient data)."""

import numpy as np


def read_raw(path):
    """Return {vector name (lower case): numpy array} from an ngspice binary raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise ValueError(f"{path}: not a binary ngspice raw file")
    header = data[:at].decode("latin-1").splitlines()
    count = points = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            parts = line.split()
            names.append(parts[1].lower())
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: header unreadable")
    values = np.frombuffer(data[at + len(marker):], dtype="<f8")
    if values.size < count * points:
        raise ValueError(f"{path}: {values.size} values, expected {count * points}")
    table = values[:count * points].reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}
