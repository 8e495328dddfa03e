"""Raw files in ngspice's format, written from arrays, for the measurement tests."""

import numpy as np


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = ["Title: test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(lines + ["Binary:"]) + "\n").encode())
            stream.write(table.astype("<f8").tobytes())
        else:
            body = []
            for point, row in enumerate(table):
                body.append(f" {point}\t{row[0]:.15e}")
                body += [f"\t{value:.15e}" for value in row[1:]]
            stream.write(("\n".join(lines + ["Values:"] + body) + "\n").encode())
    return path


def read_plain(path):
    """A raw file's vectors under the names that write_raw takes, so a test can edit and write them back."""
    import measure
    return {key.removeprefix("v(").removesuffix(")"): values for key, values in measure.read_raw(path).items()}


def truncate(path, keep=0.6):
    data = path.read_bytes()
    path.write_bytes(data[: int(len(data) * keep)])
    return path


def phase(time, period, rise, fall, level=1.8, edge=100e-12):
    """A periodic logic waveform, high from rise to fall within each period, with linear edges."""
    position = np.mod(time, period)
    up = np.clip((position - rise) / edge + 0.5, 0, 1)
    down = np.clip((position - fall) / edge + 0.5, 0, 1)
    return level * (up - down)
