import math
import os
import sys
from pathlib import Path

RISE_V = 0.1        # above the line's own level before the edge
REARM_V = 0.05
BASELINE_S = 50e-9
EDGE_GAP_S = 100e-9
LOAD_STEP_A = 1e-7
LINES = {"discharge": "v(xdut.xcore.drv_pd)", "charge": "v(xdut.xcore.drv_sk)"}
LOAD = "v(iload_set)"


class FiringError(Exception):
    pass


def read_table(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FiringError(f"cannot read {path}: {error}") from error
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise FiringError(f"{path}: no waveform")
    names = rows[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise FiringError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise FiringError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise FiringError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise FiringError(f"{path}: time does not increase")
    return columns, names[0]


def edge_times(time, load):
    edges = []
    last_moving = -math.inf
    for index in range(len(time) - 1):
        if abs(load[index + 1] - load[index]) > LOAD_STEP_A:
            if time[index] - last_moving > EDGE_GAP_S:
                edges.append(time[index])
            last_moving = time[index + 1]
    return edges


def level_before(time, line, t_edge):
    window = [v for t, v in zip(time, line) if t_edge - BASELINE_S <= t <= t_edge]
    if not window:
        raise FiringError(f"no samples in the {BASELINE_S * 1e9:.0f} ns before the edge at {t_edge:.4g} s")
    return sum(window) / len(window)


def count_firings(time, line, t_edge, t_end):
    base = level_before(time, line, t_edge)
    firings = 0
    armed = True
    for t, v in zip(time, line):
        if t <= t_edge or t >= t_end:
            continue
        if armed and v > base + RISE_V:
            firings += 1
            armed = False
        elif not armed and v < base + REARM_V:
            armed = True
    return firings


def report(path):
    columns, scale = read_table(path)
    for name in [LOAD, *LINES.values()]:
        if name not in columns:
            raise FiringError(f"{path}: no column {name}")
    time = columns[scale]
    edges = edge_times(time, columns[LOAD])
    if not edges:
        raise FiringError(f"{path}: no load edge")
    lines = []
    ends = edges[1:] + [time[-1]]
    for number, (t_edge, t_end) in enumerate(zip(edges, ends)):
        for sensor, name in LINES.items():
            firings = count_firings(time, columns[name], t_edge, t_end)
            lines.append(f"firings_{sensor}_edge{number} = {firings}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("firings: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = report(Path(folder) / "drives.txt")
    except FiringError as error:
        print(f"firings: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
