import os
import re
import subprocess
import sys
from pathlib import Path

RTL = Path("logic/trim_sar.sv")
MODEL = Path("model/ldo_model.sv")
RESET_TEST = Path("logic/tb/trim_sar_reset_tb.sv")
MODEL_BENCH = Path("logic/tb/trim_sar_model_tb.sv")

RESET_TOP = "trim_sar_reset_tb"
BENCH_TOP = "trim_sar_model_tb"

# One case with stored_code unknown and one for each of the 32 stored codes
RESET_CASES = ["stored_x"] + [f"stored_{code}" for code in range(32)]
OUTPUT_BITS = 6

# Every delay in the bench is positive, so Verilator can drop its #0 handling.
# With -O2 as well, the bench ran about four times faster than with the defaults.
VERILATOR_FLAGS = ["--binary", "--timing", "--no-sched-zero-delay", "-j", "2",
                   "-CFLAGS", "-O2", "--top-module", BENCH_TOP]

TOOL_ERROR = re.compile(r"^\s*%(Error|Fatal|Warning)|^\s*(VVP )?error\b|^\s*ERROR\b|\berror:"
                        r"|Segmentation fault|Assertion .*failed", re.IGNORECASE)
BENCH_SUMMARY = re.compile(r"^checks = (\S+) failed = (\S+)$")
BENCH_FAIL = re.compile(r"^FAIL ")
RESET_CASE = re.compile(r"^case (\w+): code=(\S+) done=(\S+) unknown_outputs=(\S+) unknown_state=(\S+)$")
RESET_SUMMARY = re.compile(r"^reset cases = (\S+) unknown_outputs = (\S+) unknown_state = (\S+)$")
LOGIC_VALUE = re.compile(r"^[01xzXZ]+$")


class RtlError(RuntimeError):
    pass


# PARSING

def refuse_tool_errors(text, what):
    for line in text.splitlines():
        if TOOL_ERROR.search(line):
            raise RtlError(f"{what} reported: {line.strip()}")


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise RtlError(f"{what} is not a count: {text}")
    return int(text)


def parse_bench(text):
    """Checks run and checks failed, from the Verilator bench's transcript."""
    refuse_tool_errors(text, "the Verilator bench")
    summaries = []
    fail_lines = 0
    for line in text.splitlines():
        if BENCH_FAIL.match(line):
            fail_lines += 1
        elif line.startswith("checks"):
            match = BENCH_SUMMARY.match(line)
            if not match:
                raise RtlError(f"summary line garbled: {line.strip()}")
            summaries.append((count(match.group(1), "checks"), count(match.group(2), "failed")))
    if not summaries:
        raise RtlError("the Verilator bench printed no summary line")
    if len(summaries) > 1:
        raise RtlError("the Verilator bench printed its summary more than once")
    checks, failed = summaries[0]
    if checks == 0:
        raise RtlError("the Verilator bench ran no checks")
    if failed != fail_lines:
        raise RtlError(f"summary counts {failed} failed checks but {fail_lines} FAIL lines were printed")
    if failed > checks:
        raise RtlError(f"{failed} failed checks out of {checks}")
    return checks, failed


def unknown_bits(value):
    if not LOGIC_VALUE.match(value):
        raise RtlError(f"not a logic value: {value}")
    return sum(1 for bit in value if bit in "xzXZ")


def parse_reset(text):
    """Unknown outputs and unknown state bits of each reset case, and their totals."""
    refuse_tool_errors(text, "the Icarus reset test")
    cases = {}
    summaries = []
    for line in text.splitlines():
        if line.startswith("case"):
            match = RESET_CASE.match(line)
            if not match:
                raise RtlError(f"case line garbled: {line.strip()}")
            name, code, done, outputs, state = match.groups()
            if name in cases:
                raise RtlError(f"case {name} printed twice")
            outputs = count(outputs, f"unknown outputs of {name}")
            if len(code) + len(done) != OUTPUT_BITS or unknown_bits(code + done) != outputs:
                raise RtlError(f"case {name} counts {outputs} unknown outputs in code={code} done={done}")
            cases[name] = {"outputs": outputs, "state": count(state, f"unknown state of {name}")}
        elif line.startswith("reset"):
            match = RESET_SUMMARY.match(line)
            if not match:
                raise RtlError(f"summary line garbled: {line.strip()}")
            summaries.append(tuple(count(field, "summary field") for field in match.groups()))
    missing = [name for name in RESET_CASES if name not in cases]
    if missing:
        raise RtlError("reset cases missing: " + ", ".join(missing))
    extra = [name for name in cases if name not in RESET_CASES]
    if extra:
        raise RtlError("unexpected reset cases: " + ", ".join(extra))
    if len(summaries) != 1:
        raise RtlError(f"the reset test printed {len(summaries)} summary lines, not one")
    total_cases, total_outputs, total_state = summaries[0]
    if total_cases != len(RESET_CASES):
        raise RtlError(f"the reset test ran {total_cases} cases, not {len(RESET_CASES)}")
    if total_outputs != sum(case["outputs"] for case in cases.values()):
        raise RtlError("unknown outputs of the cases do not add up to the summary")
    if total_state != sum(case["state"] for case in cases.values()):
        raise RtlError("unknown state bits of the cases do not add up to the summary")
    return {
        "cases": cases,
        "outputs": total_outputs,
        "state": total_state,
        "known_code_outputs": sum(case["outputs"] for name, case in cases.items() if name != "stored_x"),
    }


# BUILD AND RUN

def run(command, folder, log_name, what):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, env={**os.environ, "OBJCACHE": ""})
    (folder / log_name).write_text(result.stdout)
    if result.returncode != 0:
        raise RtlError(f"{what} exited with {result.returncode}, see {folder / log_name}")
    return result.stdout


def sources(root):
    paths = [root / path for path in (RTL, MODEL, RESET_TEST, MODEL_BENCH)]
    for path in paths:
        if not path.is_file():
            raise RtlError(f"{path} not found")
    return paths


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise RtlError("environment lacks SIGNOFF_DIR")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl, model, reset_test, model_bench = sources(Path.cwd().resolve())

    # Icarus reset test
    image = folder / f"{RESET_TOP}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", RESET_TOP, "-o", str(image), str(rtl), str(reset_test)],
        folder, "reset_build.log", "iverilog")
    reset = parse_reset(run(["vvp", "-n", str(image)], folder, "reset.log", "the Icarus reset test"))

    # Verilator bench around the model
    build = folder / "verilator"
    run(["verilator", *VERILATOR_FLAGS, "-Mdir", str(build), "-o", BENCH_TOP,
         str(rtl), str(model), str(model_bench)], folder, "bench_build.log", "verilator")
    checks, failed = parse_bench(run([str(build / BENCH_TOP)], folder, "bench.log",
                                     "the Verilator bench"))

    print(f"checks = {checks}")
    print(f"failures = {failed}")
    print(f"reset_unknowns = {reset['outputs']}")
    print(f"reset_unknowns_known_code = {reset['known_code_outputs']}")
    print(f"reset_state_unknowns = {reset['state']}")


if __name__ == "__main__":
    try:
        main()
    except RtlError as failure:
        print(f"trim_rtl: {failure}", file=sys.stderr)
        sys.exit(1)
