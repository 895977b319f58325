import re

import numpy as np

FAULTS = ["missing", "empty", "garbled", "short_line", "missing_column"]


def write_wrdata(path, scale_name, scale, columns):
    """Write columns the way ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.broadcast_to(values, data[0].shape)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)

    table = np.column_stack(data)
    header = "".join(f" {name:<15}" for name in names) + "\n"
    row = "".join(["% .8e "] * len(names)) + "\n"
    path.write_text(header + (row * len(table)) % tuple(table.ravel()))
    return path


def apply_fault(path, fault, column):
    """Spoil a good wrdata file in one of the ways every measurement must refuse."""
    lines = path.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    elif fault == "garbled":
        fields = lines[middle].split()
        fields[1] = fields[1][:5] + "x" + fields[1][6:]
        lines[middle] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif fault == "short_line":
        lines[middle] = " ".join(lines[middle].split()[:-1]) + "\n"
        path.write_text("".join(lines))
    elif fault == "missing_column":
        header = re.sub(rf"(?<!\S){re.escape(column)}(?!\S)", "other", lines[0])
        assert header != lines[0]
        lines[0] = header
        path.write_text("".join(lines))
    else:
        raise ValueError(fault)


def attenuator_s(freq):
    """S matrix of the pi attenuator in cases/attenuator_sp.sp, from its ABCD matrix."""
    z0 = 50.0
    y1 = 1 / 150
    z = 37.5 + 2j * np.pi * freq * 50e-12
    y2 = 1 / 100
    a = 1 + z * y2
    b = z
    c = y1 + y2 + y1 * z * y2
    d = 1 + y1 * z
    denominator = a + b / z0 + c * z0 + d
    return {
        "S_1_1": (a + b / z0 - c * z0 - d) / denominator,
        "S_2_1": 2 / denominator,
        "S_1_2": 2 * (a * d - b * c) / denominator,
        "S_2_2": (-a + b / z0 - c * z0 + d) / denominator,
    }
