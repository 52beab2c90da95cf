import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

NOMINAL_V = 1.80
TRIM_VIN = 3.3
TRIM_TEMP = 27
TRIM_LOAD = 1e-3
UNTRIMMED_CODE = 16
CODE_BITS = 5

TEMPLATE = Path("benches/trim.sp.in")
TOP_NETLIST = Path("circuits/ldo_top.spice")
LOGIC_IMAGE = Path("build/logic/trim_sar_cosim.vvp")
# ngspice lower-cases a .model's sim_args, so a path with capitals (a mktemp clone) is
# never found. The image is copied into the run folder and named from there.
LOCAL_IMAGE = "trim_sar_cosim.vvp"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# TIMELINE (seconds)
T_EN = 300e-9
CLOCK_DELAY = 1.75e-6      # first CLK rising edge
CLOCK_PERIOD = 250e-9
T_START = 1.95e-6          # seen at the edge of 2.0 us, done 50 edges later
TRIM_READ = 14.55e-6
TRIM_STOP = 14.6e-6
LOAD_EDGE = 10e-9

# The judged loads follow each other after power-up, then the fuse input is
# switched to the untrimmed code. The regulator settles with a tail of about
# 1 us after a step, so each load is held for 4 us and its output averaged
# over the last 200 ns, within 0.02% of the operating point (dc_gap_pct).
JUDGE_LOADS = (("light", 0.1e-3), ("mid", 1.0e-3), ("heavy", 10.0e-3))
UNTRIMMED_LOAD = 1.0e-3
HOLD_TIME = 4e-6
WINDOW = 200e-9

# A pseudo-transient operating point can leave the level shifters undecided,
# so it is refused like a failed one.
ERROR_PATTERN = re.compile(
    r"(?i)^\s*error|\berror:|timestep too small|simulation\(s\) aborted|transient op"
    r"|can not be reused|mismatched xspice|\bmeas\b.*\bfailed|no such vector"
)
MEASURE_PATTERN = re.compile(r"^\s*(tb_\w+)\s*=\s*(\S+)(.*)$")
WINDOW_PATTERN = re.compile(r"from=\s*(\S+)\s+to=\s*(\S+)")

# TRIM LOGIC BLOCK
# trim_sar is clocked from the buffered CLK that also fires the comparator.
# The input bridges switch at one threshold because an unknown state between
# two thresholds reaches Icarus as a second rising edge.
COSIM_BLOCK = """vrst rst_force 0 pwl(0 0 100n 0 101n {vddl})
vstart start_force 0 @START_WAVE@
vstored4 stored4 0 @STORED4@
vstored3 stored3 0 @STORED3@
vstored2 stored2 0 @STORED2@
vstored1 stored1 0 @STORED1@
vstored0 stored0 0 @STORED0@
ain [stored4 stored3 stored2 stored1 stored0 cmp_logic start_force rst_force clk]
+ [d_stored4 d_stored3 d_stored2 d_stored1 d_stored0 d_cmp d_start d_rst_n d_clk] logic_in
asar [d_stored4 d_stored3 d_stored2 d_stored1 d_stored0 d_cmp d_start d_rst_n d_clk]
+ [d_done d_code4 d_code3 d_code2 d_code1 d_code0] trim_logic
aout [d_done d_code4 d_code3 d_code2 d_code1 d_code0]
+ [done code4_drive code3_drive code2_drive code1_drive code0_drive] logic_out
.model logic_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=50p fall_delay=50p
.model trim_logic d_cosim simulation="ivlng" sim_args=["@IMAGE@"] delay=300p
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=200p t_fall=200p"""

# FIXED CODE BLOCK
FIXED_BLOCK = "\n".join(f"vcode{bit} code{bit}_drive 0 dc @CODE{bit}@"
                        for bit in reversed(range(CODE_BITS)))


class TrimError(RuntimeError):
    pass


# ARITHMETIC

def error_pct(volts, nominal=NOMINAL_V):
    return (volts / nominal - 1.0) * 100.0


def logic_level(volts, vddl):
    if volts < 0.2 * vddl:
        return 0
    if volts > 0.8 * vddl:
        return 1
    raise TrimError(f"logic level {volts:.3f} V is neither 0 nor 1 at VDDL {vddl} V")


def code_from_levels(levels, vddl):
    """Levels are the code pins' voltages, MSB first."""
    if len(levels) != CODE_BITS:
        raise TrimError(f"expected {CODE_BITS} code bits, got {len(levels)}")
    code = 0
    for level in levels:
        code = (code << 1) | logic_level(level, vddl)
    return code


def code_levels(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise TrimError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in reversed(range(CODE_BITS))]


# PARSING

def parse_measures(text, names):
    """Return the named measures from an ngspice log, refusing errors and gaps."""
    for line in text.splitlines():
        if ERROR_PATTERN.search(line):
            raise TrimError(f"ngspice reported: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = MEASURE_PATTERN.match(line)
        if not match:
            continue
        name, number, rest = match.groups()
        if name in values:
            raise TrimError(f"measure {name} printed twice")
        try:
            values[name] = float(number)
        except ValueError:
            raise TrimError(f"measure {name} is not a number: {number}") from None
        # ngspice clips a window that runs past the end of the transient and
        # still prints a value, so an empty window is refused here.
        window = WINDOW_PATTERN.search(rest)
        if window and not float(window.group(2)) > float(window.group(1)):
            raise TrimError(f"measure {name} has an empty window: {rest.strip()}")
    missing = [name for name in names if name not in values]
    if missing:
        raise TrimError("measures missing: " + ", ".join(missing))
    return {name: values[name] for name in names}


def pin_names(prefix):
    return [f"tb_{prefix}{bit}" for bit in reversed(range(CODE_BITS))]


# DECKS

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def step_wave(before, after, at):
    return pwl([(0, before), (at, before), (at + 1e-9, after)])


def render(template, fields):
    deck = template
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z_0-9]+@", deck)
    if leftover:
        raise TrimError("deck template fields not filled: " + ", ".join(sorted(set(leftover))))
    return deck


def base_fields(setup, phase, temp, vin):
    return {
        "PHASE": phase,
        "HEADER": setup["header"],
        "NETLIST": setup["netlist"],
        "TOP": setup["top"],
        "VREF_SHIFT": setup["vref_shift"],
        "TEMP": temp,
        "VIN": vin,
    }


def segment_ends():
    """End of each judged segment: the three loads, then the untrimmed code."""
    return [T_EN + (index + 1) * HOLD_TIME for index in range(len(JUDGE_LOADS) + 1)]


def power_up_fields(setup, phase, temp, vin, load, stored, clocked):
    """A transient from power-off with the logic reset and its fuse input as given."""
    fields = base_fields(setup, phase, temp, vin)
    high = CLOCK_PERIOD / 2 - 1e-9
    fields.update({
        "VIN_WAVE": "pwl(0 0 200n {vin_level})",
        "VDDL_WAVE": "pwl(0 0 50n {vddl})",
        "VREF_WAVE": "pwl(0 0 200n {vref_level})",
        "IBIAS_WAVE": "pwl(0 0 200n 2u)",
        "EN_WAVE": step_wave("0", "{vddl}", T_EN),
        "LOAD_WAVE": load,
        "CLK_WAVE": (f"pulse(0 {{vddl}} {CLOCK_DELAY:.6g} 1n 1n {high:.6g} {CLOCK_PERIOD:.6g})"
                     if clocked else "0"),
    })
    logic = {
        "START_WAVE": step_wave("0", "{vddl}", T_START) if clocked else "0",
        "IMAGE": setup["logic"],
    }
    for bit, wave in zip(reversed(range(CODE_BITS)), stored):
        logic[f"STORED{bit}"] = wave
    fields["LOGIC"] = render(COSIM_BLOCK, logic)
    return fields


def level_word(level):
    return "{vddl}" if level else "0"


def load_wave(steps):
    """steps: (current, time) pairs in order, each current ramping in from its time."""
    points = [(0, 0)]
    level = 0
    for current, start in steps:
        points += [(start, level), (start + LOAD_EDGE, current)]
        level = current
    return pwl(points)


def trim_deck(template, setup):
    stored = [level_word(level) for level in code_levels(UNTRIMMED_CODE)]
    fields = power_up_fields(setup, "trim", TRIM_TEMP, TRIM_VIN, load_wave([(TRIM_LOAD, T_EN)]),
                             stored, clocked=True)
    lines = [".control", "save v(done) v(code4) v(code3) v(code2) v(code1) v(code0)",
             f"tran 1n {TRIM_STOP:.6g} 0 10n",
             f"meas tran tb_done find v(done) at={TRIM_READ:.6g}"]
    lines += [f"meas tran tb_trim{bit} find v(code{bit}) at={TRIM_READ:.6g}"
              for bit in reversed(range(CODE_BITS))]
    fields["CONTROL"] = "\n".join(lines + [".endc"])
    return render(template, fields)


def judge_deck(template, setup, code):
    ends = segment_ends()
    switch = ends[-2]
    stored = [step_wave(level_word(now), level_word(later), switch) for now, later
              in zip(code_levels(code), code_levels(UNTRIMMED_CODE))]
    starts = [T_EN] + ends[:-1]
    currents = [load for _, load in JUDGE_LOADS] + [UNTRIMMED_LOAD]
    fields = power_up_fields(setup, "judge", setup["temp"], setup["vdd"],
                             load_wave(list(zip(currents, starts))), stored, clocked=False)
    names = [name for name, _ in JUDGE_LOADS] + ["untrimmed"]
    lines = [".control", "save v(vload) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)",
             f"tran 1n {ends[-1] + 20e-9:.6g} 0 10n"]
    for name, end in zip(names, ends):
        lines.append(f"meas tran tb_vout_{name} avg v(vload) from={end - WINDOW:.6g} to={end:.6g}")
    lines.append(f"meas tran tb_done find v(done) at={ends[0]:.6g}")
    for prefix, end in (("held", ends[0]), ("untrimmed", ends[-1])):
        lines += [f"meas tran tb_{prefix}{bit} find v(code{bit}) at={end - 10e-9:.6g}"
                  for bit in reversed(range(CODE_BITS))]
    fields["CONTROL"] = "\n".join(lines + [".endc"])
    return render(template, fields)


def dc_deck(template, setup, code):
    fields = base_fields(setup, "dc", setup["temp"], setup["vdd"])
    fields.update({
        "VIN_WAVE": "dc {vin_level}",
        "VDDL_WAVE": "dc {vddl}",
        "VREF_WAVE": "dc {vref_level}",
        "IBIAS_WAVE": "dc 2u",
        "EN_WAVE": "dc {vddl}",
        "LOAD_WAVE": f"dc {JUDGE_LOADS[0][1]:.6g}",
        "CLK_WAVE": "dc 0",
    })
    vddl = setup["vddl"]
    fields["LOGIC"] = render(FIXED_BLOCK, {f"CODE{bit}": vddl * level for bit, level
                                           in zip(reversed(range(CODE_BITS)), code_levels(code))})
    lines = [".control"]
    for index, (name, load) in enumerate(JUDGE_LOADS):
        lines += [f"alter iload dc={load:.6g}", "op", f"let tb_dc_{name} = v(vload)",
                  f"print tb_dc_{name}"]
        if index == 0:
            lines += [f"let tb_pin{bit} = v(code{bit})" for bit in reversed(range(CODE_BITS))]
            lines += [f"print tb_pin{bit}" for bit in reversed(range(CODE_BITS))]
    for bit, level in zip(reversed(range(CODE_BITS)), code_levels(UNTRIMMED_CODE)):
        lines.append(f"alter vcode{bit} dc={vddl * level}")
    lines += [f"alter iload dc={UNTRIMMED_LOAD:.6g}", "op", "let tb_dc_untrimmed = v(vload)",
              "print tb_dc_untrimmed"]
    fields["CONTROL"] = "\n".join(lines + [".endc"])
    return render(template, fields)


# RUNS

def run_deck(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode} on {name}, see {log}")
    return result.stdout


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
              "SIGNOFF_TEMP", "SIGNOFF_VDDL", "SIGNOFF_VREF_SHIFT"]
    missing = [key for key in needed if not os.environ.get(key)]
    if missing:
        raise TrimError("environment lacks " + ", ".join(missing))
    root = Path.cwd()
    setup = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vddl": float(os.environ["SIGNOFF_VDDL"]),
        "vref_shift": float(os.environ["SIGNOFF_VREF_SHIFT"]),
        "top": root / TOP_NETLIST,
        "logic": root / LOGIC_IMAGE,
        "template": root / TEMPLATE,
    }
    for key in ("top", "logic", "template"):
        if not setup[key].is_file():
            raise TrimError(f"{setup[key]} not found (the logic image is built by make logic-cosim)")
    return setup


def main():
    setup = environment()
    folder = setup["folder"]
    vddl = setup["vddl"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    shutil.copyfile(setup["logic"], folder / LOCAL_IMAGE)
    setup["logic"] = LOCAL_IMAGE
    template = setup["template"].read_text()
    names = [name for name, _ in JUDGE_LOADS] + ["untrimmed"]

    # Trim at 27 C and 3.3 V
    wanted = ["tb_done"] + pin_names("trim")
    values = parse_measures(run_deck(trim_deck(template, setup), folder, "trim"), wanted)
    if logic_level(values["tb_done"], vddl) != 1:
        raise TrimError("trim_sar never raised done")
    code = code_from_levels([values[name] for name in pin_names("trim")], vddl)

    # Power-up at the corner from the fuse input
    wanted = ([f"tb_vout_{name}" for name in names] + ["tb_done"]
              + pin_names("held") + pin_names("untrimmed"))
    judged = parse_measures(run_deck(judge_deck(template, setup, code), folder, "judge"), wanted)
    for prefix, expected in (("held", code), ("untrimmed", UNTRIMMED_CODE)):
        seen = code_from_levels([judged[name] for name in pin_names(prefix)], vddl)
        if seen != expected:
            raise TrimError(f"macro saw code {seen} where the fuse input held {expected}")
    if logic_level(judged["tb_done"], vddl) != 0:
        raise TrimError("done is high after reset")

    # Operating points as a check on settling
    wanted = [f"tb_dc_{name}" for name in names] + pin_names("pin")
    steady = parse_measures(run_deck(dc_deck(template, setup, code), folder, "dc"), wanted)
    if code_from_levels([steady[name] for name in pin_names("pin")], vddl) != code:
        raise TrimError("code pins disagree with the held code in the DC run")
    gap = max(abs(judged[f"tb_vout_{name}"] - steady[f"tb_dc_{name}"]) for name in names)

    print(f"trim_code = {code}")
    for name, _ in JUDGE_LOADS:
        print(f"vout_error_pct = {error_pct(judged[f'tb_vout_{name}']):.4f}")
    print(f"untrimmed_error_pct = {error_pct(judged['tb_vout_untrimmed']):.4f}")
    print(f"dc_gap_pct = {gap / NOMINAL_V * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except TrimError as failure:
        print(f"trim: {failure}", file=sys.stderr)
        sys.exit(1)
