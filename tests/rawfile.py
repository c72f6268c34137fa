"""Writer of small ngspice raw files for the measurement tests"""
import numpy as np


def write_raw(path, waves, binary=True):
    names = list(waves)
    if names[0] != "time":
        raise ValueError("first vector must be time")
    points = len(waves["time"])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(waves[name], dtype=float) for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for row_index, row in enumerate(table):
                handle.write(f" {row_index}".encode())
                for value in row:
                    handle.write(f"\t{value:.12e}\n".encode())
