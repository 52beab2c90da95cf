import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LOADS_MA = range(1, 11)
CODE_LOAD = 1e-3
CODE_HOLD_NS = 1500


def fitted_folder(corner):
    """The model bench's run folder for a corner, refused unless its fit and its own step run finished."""
    folder = ROOT / "build" / "model" / corner / "spec" / "model" / corner
    for name in ("model_parameters.svh", "nodes.log", "model_step.log", "header.spice"):
        if not (folder / name).is_file():
            raise bench.ModelError(f"{folder / name} not found; run the model bench at {corner} first")
    return folder


def setup(corner):
    folder = fitted_folder(corner)
    work = ROOT / "build" / "model" / "records" / corner
    work.mkdir(parents=True, exist_ok=True)
    (work / "model_parameters.svh").write_text((folder / "model_parameters.svh").read_text())
    command = ["verilator", "--binary", "--timing", "-DMODEL_PARAMETERS", f"-I{work}", "--Mdir", str(work / "obj"),
               "--top-module", "ldo_model_tb", "-o", "model_tb"] + [str(ROOT / source) for source in bench.MODEL_SOURCES]
    result = bench.subprocess.run(command, stdout=bench.subprocess.PIPE, stderr=bench.subprocess.STDOUT, text=True)
    (work / "verilator.log").write_text(result.stdout)
    if result.returncode != 0 or "%Warning" in result.stdout or "%Error" in result.stdout:
        raise bench.ModelError(f"verilator failed at {corner}, see {work / 'verilator.log'}")
    image = work / "obj" / "model_tb"
    current = bench.parse_values((folder / "nodes.log").read_text(), ["mdl_vref_current"])["mdl_vref_current"]
    vref_uv = round((bench.VREF - bench.VREF_SOURCE * current) * 1e6)
    supply = re.search(r"^\.param vdd=(\S+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if not supply:
        raise bench.ModelError(f"{folder / 'header.spice'} sets no vdd")
    return image, work, [f"vin_mv={round(float(supply.group(1)) * 1e3)}", f"vref_uv={vref_uv}"]


def run(image, work, name, plusargs, names):
    result = bench.subprocess.run([str(image)] + [f"+{arg}" for arg in plusargs], cwd=work,
                                  stdout=bench.subprocess.PIPE, stderr=bench.subprocess.STDOUT, text=True)
    (work / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0 or "model_error" in result.stdout:
        raise bench.ModelError(f"model run {name} failed, see {work / (name + '.log')}")
    return bench.parse_values(result.stdout, names)


def load_range(corners):
    rows = []
    for corner in corners:
        image, work, common = setup(corner)
        cells = []
        for load in LOADS_MA:
            values = run(image, work, f"load_{load}ma",
                                     ["mode=step", f"load_from_ua={bench.LIGHT_LOAD * 1e6:.0f}",
                                      f"load_to_ua={load * 1000}"] + common, bench.STEP_NAMES)
            cells.append(f"{values['model_undershoot_mv']:.0f}")
        rows.append(f"| {corner} | " + " | ".join(cells) + " |")
    header = "| Corner | " + " | ".join(f"{load} mA" for load in LOADS_MA) + " |"
    return "\n".join([header, "|---|" + "---|" * len(LOADS_MA)] + rows)


def trim_codes(corners):
    names = [f"model_vout_code{code}" for code in range(32)]
    columns = {}
    for corner in corners:
        image, work, common = setup(corner)
        columns[corner] = run(image, work, "codes",
                                          ["mode=codes", f"load_from_ua={CODE_LOAD * 1e6:.0f}",
                                           f"hold_ns={CODE_HOLD_NS}"] + common, names)
    lines = ["| Code | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for code in range(32):
        lines.append(f"| {code} | " + " | ".join(f"{columns[corner][names[code]]:.4f}" for corner in corners) + " |")
    return "\n".join(lines)


def main():
    if len(sys.argv) < 3 or sys.argv[1] not in ("load-range", "trim-codes"):
        raise bench.ModelError("usage: records.py load-range|trim-codes CORNER...")
    corners = sys.argv[2:]
    print(load_range(corners) if sys.argv[1] == "load-range" else trim_codes(corners))


if __name__ == "__main__":
    try:
        main()
    except bench.ModelError as failure:
        print(f"records: {failure}", file=sys.stderr)
        sys.exit(1)
