import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "ldo_model.sv", ROOT / "model" / "ldo_model_tb.sv"]
VALUE = re.compile(r"^(model_\w+) = (\S+)$", re.MULTILINE)


def build(folder, overrides=""):
    """Icarus image of the model testbench, with parameter overrides in the form the model bench writes."""
    (folder / "model_parameters.svh").write_text(overrides)
    image = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-DMODEL_PARAMETERS", f"-I{folder}", "-o", str(image)]
                            + [str(source) for source in SOURCES],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0 and not result.stdout.strip(), result.stdout
    return image


def run(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image)] + [f"+{arg}" for arg in plusargs],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    values = {name: float(number) for name, number in VALUE.findall(result.stdout)}
    assert values, result.stdout
    return values


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return build(tmp_path_factory.mktemp("typical"))


def test_halving_the_load_capacitor_raises_the_undershoot(typical, tmp_path):
    half = build(tmp_path, "        , .C_L(100e-12)\n")
    full_mv = run(typical, "mode=step", "settle_ns=300")["model_undershoot_mv"]
    half_mv = run(half, "mode=step", "settle_ns=300")["model_undershoot_mv"]
    assert 100 < full_mv < 500
    assert half_mv > full_mv + 20


def test_model_starts_at_its_dc_point(typical):
    early = run(typical, "mode=step", "settle_ns=200")
    late = run(typical, "mode=step", "settle_ns=3000")
    assert early["model_v_start"] == pytest.approx(late["model_v_start"], abs=0.5e-3)
    assert 1.75 < late["model_v_start"] < 1.85


def test_code_step_is_within_two_lsb_of_its_end_after_750_ns(typical):
    values = run(typical, "mode=code_step", "code=16", "code_to=24", "load_from_ua=1000",
                 "settle_ns=300", "hold_ns=2000", "wait_ns=750")
    lsb = 0.09 / 16
    assert values["model_vout_final"] - values["model_vout_wait"] < 2 * lsb
    assert values["model_vout_final"] == pytest.approx(1.8 * (1 + 0.05 * 8 / 16), abs=4 * lsb)
