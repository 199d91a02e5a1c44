# ngspice raw files for the tests
import numpy as np


def write_raw(path, plots, ascii=False):
    """Writes plots [(name, {vector: values})] the way ngspice's write command does."""
    with open(path, "wb") as out:
        for name, vectors in plots:
            names = list(vectors)
            table = np.column_stack([np.asarray(vectors[vector], dtype=float) for vector in names])
            kinds = ["time" if vector == "time" else "current" if vector.startswith("i(") else "voltage"
                     for vector in names]
            header = ["Title: * test", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {name}",
                      "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
            header += [f"\t{index}\t{vector}\t{kind}" for index, (vector, kind) in enumerate(zip(names, kinds))]
            out.write(("\n".join(header) + "\n").encode())
            if ascii:
                out.write(b"Values:\n")
                for index, row in enumerate(table):
                    out.write(f" {index}".encode() + b"".join(f"\t{value:.15e}\n".encode() for value in row) + b"\n")
            else:
                out.write(b"Binary:\n" + table.astype("<f8").tobytes())
    return path
