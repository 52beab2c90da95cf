import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "tian_two_pole.sp"
NGSPICE = shutil.which("ngspice")


def loop_gain(frequency, gm=1e-3):
    s = 2j * math.pi * frequency
    first = 1 / (1 / 1e6 + s * 159e-12)
    below = 1 / (1 / 20e3 + 1 / 100e3)
    branch = 10e3 + below
    node = 1 / (s * 159e-12 + 1 / branch)
    return gm * first * node / (1e3 + node) * below / branch


def known_phase_margin():
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop_gain(low)))


def run(deck, folder):
    if NGSPICE is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run([NGSPICE, "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figure(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    return float(match.group(1)) if match else None


# KNOWN LOOP

def test_known_answer_is_what_the_case_was_built_for():
    assert known_phase_margin() == pytest.approx(62.8, abs=0.1)
    assert 20 * math.log10(abs(loop_gain(1e3))) == pytest.approx(52.6, abs=0.1)


def test_probe_reads_known_phase_margin():
    text = run(CASE, CASE.parent)
    assert figure(text, "phase_margin_deg") == pytest.approx(known_phase_margin(), abs=1.0)
    assert figure(text, "dc_gain_db") == pytest.approx(20 * math.log10(abs(loop_gain(1e3))), abs=0.2)


# NO CROSSING

def test_loop_without_crossing_prints_no_margin(tmp_path):
    deck = CASE.read_text()
    deck = deck.replace("GAMP n1 0 fb 0 1m", "GAMP n1 0 fb 0 1n")
    deck = deck.replace("../../benches/tian.inc", str(ROOT / "benches" / "tian.inc"))
    (tmp_path / "weak.sp").write_text(deck)
    text = run(tmp_path / "weak.sp", tmp_path)
    assert figure(text, "phase_margin_deg") is None
    assert "ugf_hz" in text and "failed" in text
