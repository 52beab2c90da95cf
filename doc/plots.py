"""Datasheet curves, from runs of the project's own decks through signoff sim."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

CONFIG = "signoff/ldo.toml"
OUT = Path("build/plots")
DOC = Path("doc")
JOBS = os.environ.get("JOBS", "4")

# RUNS
# name: bench, corners, sweep, vectors written from the deck's last control block
RUNS = {
    "step": ("step", "tt,ss_hot", None, "v(vload)"),
    "loop_100u": ("loop_ac", "tt", "iload=100u", "loop_db loop_deg"),
    "loop_10m": ("loop_ac", "tt", "iload=10m", "loop_db loop_deg"),
    "psrr": ("psrr", "tt", None, "rejection"),
    "wake": ("wake", "tt,ss_cold", None, "v(vload) v(en)"),
    "trim": ("trim", "tt,ss_hot", "vref_shift=-0.03,-0.02,-0.01,0,0.01,0.02,0.03", None),
}


class PlotError(RuntimeError):
    pass


def signoff_sim(name):
    bench, corners, sweep, _ = RUNS[name]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", "0",
               "-j", JOBS, "--out", str(OUT / name)]
    if sweep:
        command += ["--at", sweep]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PlotError(f"signoff sim {bench} failed, see {OUT / name}.log")


def with_wrdata(deck_text, data_file, vectors):
    """The deck with a wrdata of the vectors placed before its last .endc."""
    lines = deck_text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise PlotError("deck has no control block")
    lines.insert(ends[-1], f"wrdata {data_file} {vectors}")
    return "\n".join(lines) + "\n"


def read_wrdata(path, columns):
    """wrdata's scale and value pairs, as an array of scale then each vector."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no data in {path}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * columns or table.shape[0] < 2:
        raise PlotError(f"{path}: {table.shape[1]} columns where {2 * columns} were expected")
    return np.column_stack([table[:, 0]] + [table[:, 2 * column + 1] for column in range(columns)])


def rerun_with_data(name):
    """Reruns each deck that signoff sim wrote, writing the plotted vectors."""
    vectors = RUNS[name][3]
    spiceinit = OUT / name / "spice" / ".spiceinit"
    data = {}
    for deck in sorted((OUT / name / "spec").glob("*/*/run.sp")):
        folder = deck.parent
        shutil.copy(spiceinit, folder / ".spiceinit")
        plot_deck = folder / "plot.sp"
        plot_deck.write_text(with_wrdata(deck.read_text(), "plot.dat", vectors))
        result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "plot.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise PlotError(f"ngspice failed on {plot_deck}")
        data[folder.name] = read_wrdata(folder / "plot.dat", len(vectors.split()))
    if not data:
        raise PlotError(f"signoff sim left no deck under {OUT / name}")
    return data


def only(data):
    if len(data) != 1:
        raise PlotError(f"expected one run, found {sorted(data)}")
    return next(iter(data.values()))


def printed_figures(log_path):
    """The 'name = number' lines of one run's log, each name with its list of values."""
    figures = {}
    for line in Path(log_path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures.setdefault(words[0], []).append(float(words[2]))
            except ValueError:
                raise PlotError(f"{log_path}: unreadable figure '{line.strip()}'") from None
    return figures


def trim_points(name):
    """Trimmed and untrimmed errors by corner, against the reference shift."""
    points = {}
    for log in sorted((OUT / name / "spec" / "trim").glob("*/command.log")):
        corner, shift = parse_folder(log.parent.name)
        figures = printed_figures(log)
        if "vout_error_pct" not in figures or "untrimmed_error_pct" not in figures:
            raise PlotError(f"{log} has no trim figures")
        points.setdefault(corner, []).append((shift, figures["vout_error_pct"], figures["untrimmed_error_pct"][0]))
    if not points:
        raise PlotError(f"no trim runs under {OUT / name}")
    return points


def worst_error(errors):
    """The error of largest size, with its sign."""
    if not errors:
        raise PlotError("no errors to compare")
    return max(errors, key=abs)


def parse_folder(folder):
    """Corner and reference shift from a run folder such as 'tt_vref_shift_-0.03'."""
    corner, separator, shift = folder.partition("_vref_shift_")
    if not separator:
        raise PlotError(f"no reference shift in folder '{folder}'")
    return corner, float(shift)


# PLOTS
def plot_all():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def save(figure, file_name):
        figure.tight_layout()
        figure.savefig(DOC / file_name, dpi=90)
        plt.close(figure)
        print(f"wrote {DOC / file_name}")

    step = rerun_with_data("step")
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for corner, table in sorted(step.items()):
        for axis, edge in zip(axes, (8e-6, 10e-6)):
            window = (table[:, 0] > edge - 0.2e-6) & (table[:, 0] < edge + 1.5e-6)
            axis.plot((table[window, 0] - edge) * 1e9, table[window, 1], label=corner)
    axes[0].set_title("0.1 to 10 mA")
    axes[1].set_title("10 to 0.1 mA")
    for axis in axes:
        axis.set_xlabel("time from edge (ns)")
        axis.grid(True)
    axes[0].set_ylabel("VOUT at the load (V)")
    axes[0].legend()
    save(figure, "plot_load_step.png")

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.5, 5), sharex=True)
    for name, label in (("loop_100u", "0.1 mA"), ("loop_10m", "10 mA")):
        table = only(rerun_with_data(name))
        gain_axis.semilogx(table[:, 0], table[:, 1], label=label)
        phase_axis.semilogx(table[:, 0], table[:, 2], label=label)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both")
    gain_axis.legend()
    save(figure, "plot_loop_gain.png")

    table = only(rerun_with_data("psrr"))
    figure, axis = plt.subplots(figsize=(6.5, 3.2))
    axis.semilogx(table[:, 0], table[:, 1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.grid(True, which="both")
    save(figure, "plot_psrr.png")

    wake = rerun_with_data("wake")
    figure, axis = plt.subplots(figsize=(6.5, 3.2))
    for corner, table in sorted(wake.items()):
        window = (table[:, 0] > 1.8e-6) & (table[:, 0] < 6e-6)
        axis.plot((table[window, 0] - 2e-6) * 1e6, table[window, 1], label=f"VOUT, {corner}")
    axis.set_xlabel("time from EN (us)")
    axis.set_ylabel("V")
    axis.grid(True)
    axis.legend()
    save(figure, "plot_wake.png")

    figure, axis = plt.subplots(figsize=(6.5, 3.4))
    for corner, points in sorted(trim_points("trim").items()):
        points.sort()
        shifts = [100 * shift for shift, _, _ in points]
        line, = axis.plot(shifts, [worst_error(errors) for _, errors, _ in points], "o-",
                          label=f"trimmed, worst of 3 loads, {corner}")
        axis.plot(shifts, [untrimmed for _, _, untrimmed in points], "x--", color=line.get_color(),
                  label=f"untrimmed, {corner}")
    axis.axhline(1.5, color="grey", linestyle="--")
    axis.axhline(-1.5, color="grey", linestyle="--")
    axis.set_xlabel("reference offset (%)")
    axis.set_ylabel("output error from 1.80 V (%)")
    axis.grid(True)
    axis.legend(fontsize=7)
    save(figure, "plot_trim.png")


def main():
    # --replot draws again from the runs already in build/plots
    OUT.mkdir(parents=True, exist_ok=True)
    if "--replot" not in sys.argv[1:]:
        for name in RUNS:
            signoff_sim(name)
    plot_all()


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
