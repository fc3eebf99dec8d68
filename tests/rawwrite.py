import numpy as np


def write_binary_raw(path, plotname, names, columns, title="synthetic"):
    names = list(names)
    table = np.column_stack([np.asarray(column, dtype="<f8") for column in columns])
    lines = [
        f"Title: {title}",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\n").encode("ascii"))
        stream.write(table.astype("<f8").tobytes())


def write_complex_raw(path, plotname, names, columns, title="synthetic"):
    names = list(names)
    table = np.column_stack([np.asarray(column, dtype=complex) for column in columns])
    lines = [
        f"Title: {title}",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: complex",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    interleaved = np.empty((table.shape[0], 2 * table.shape[1]), dtype="<f8")
    interleaved[:, 0::2] = table.real
    interleaved[:, 1::2] = table.imag
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\n").encode("ascii"))
        stream.write(interleaved.tobytes())
