"""Raw files in ngspice's format (`write`, binary or ASCII), written for the reader's test cases."""

import struct

import numpy as np

COMMAND = "Command: tests/cases/raw_files.py, in the format of ngspice-45"


def plot_bytes(plotname, vectors, binary=True):
    """vectors: list of (name, kind, array); complex arrays make a complex plot."""
    complex_ = any(np.iscomplexobj(values) for _, _, values in vectors)
    points = len(vectors[0][2])
    lines = ["Title: yelta reader case", "Date: Fri Dec 25 00:00:00  2026", COMMAND,
             f"Plotname: {plotname}", f"Flags: {'complex' if complex_ else 'real'}",
             f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    for k, (name, kind, _) in enumerate(vectors):
        lines.append(f"\t{k}\t{name}\t{kind}")
    lines.append("Binary:" if binary else "Values:")
    text = "\n".join(lines) + "\n"
    columns = [np.asarray(values, dtype=complex if complex_ else float) for _, _, values in vectors]
    if binary:
        data = bytearray()
        for point in range(points):
            for column in columns:
                value = column[point]
                if complex_:
                    data += struct.pack("<dd", value.real, value.imag)
                else:
                    data += struct.pack("<d", value)
        return text.encode() + bytes(data)
    out = []
    for point in range(points):
        for k, column in enumerate(columns):
            value = column[point]
            number = f"{value.real:.15e},{value.imag:.15e}" if complex_ else f"{value:.15e}"
            out.append((f" {point}" if k == 0 else "") + f"\t{number}\n")
        out.append("\n")
    return (text + "".join(out)).encode()


def write(path, plots, binary=True):
    """plots: list of (plotname, vectors); several plots follow one another in one file."""
    path.write_bytes(b"".join(plot_bytes(name, vectors, binary) for name, vectors in plots))
    return path


def sweep(vin, gain, vos, ref=0.6):
    """A DC sweep of OUT = REF + gain (vin + vos), as the transfer bench saves it."""
    vin = np.asarray(vin, dtype=float)
    out = ref + gain * (vin + vos)
    return ("DC transfer characteristic",
            [("v(v-sweep)", "voltage", vin), ("v(out)", "voltage", out),
             ("v(ref)", "voltage", np.full_like(vin, ref)), ("v(inp)", "voltage", vin / 2),
             ("v(inn)", "voltage", -vin / 2)])


def two_pole(frequency, dc_gain, first, second):
    """An AC plot of a loop gain with two real poles."""
    f = np.asarray(frequency, dtype=float)
    t = dc_gain / ((1 + 1j * f / first) * (1 + 1j * f / second))
    return ("AC Analysis", [("frequency", "frequency", np.asarray(frequency, dtype=complex)),
                            ("t", "voltage", t)])
