import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("firings", ROOT / "benches" / "firings.py")
firings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(firings)

# Two load edges, at 100 and 400 ns. After the first, drv_pd rises twice past
# 0.1 V above its 0.8 V level and makes one 0.08 V bump. After the second, drv_pd
# is dragged down and returns to its level, and drv_sk rises once.
CASE = ROOT / "tests" / "cases" / "firings_two_edges.txt"


def shifted_case(tmp_path, column, offset):
    rows = CASE.read_text().splitlines()
    out = [rows[0]]
    for row in rows[1:]:
        fields = row.split()
        fields[column] = f"{float(fields[column]) + offset:.6e}"
        out.append(" ".join(fields))
    path = tmp_path / "drives.txt"
    path.write_text("\n".join(out) + "\n")
    return path


# KNOWN WAVEFORM

def test_counts_on_known_waveform():
    assert firings.report(CASE) == [
        "firings_discharge_edge0 = 2",
        "firings_charge_edge0 = 0",
        "firings_discharge_edge1 = 0",
        "firings_charge_edge1 = 1",
    ]


def test_edges_found_at_ramp_starts():
    columns, scale = firings.read_table(CASE)
    edges = firings.edge_times(columns[scale], columns["v(iload_set)"])
    assert edges == pytest.approx([100e-9, 400e-9])


def test_count_follows_the_line_level(tmp_path):
    # a rest level 0.5 V higher (as at ss_cold) gives the same count, where a
    # fixed 0.7 V threshold would count none or every sample
    path = shifted_case(tmp_path, 2, 0.5)
    assert firings.report(path)[:3] == [
        "firings_discharge_edge0 = 2",
        "firings_charge_edge0 = 0",
        "firings_discharge_edge1 = 0",
    ]


def test_small_bump_and_return_are_not_firings():
    columns, scale = firings.read_table(CASE)
    time = columns[scale]
    line = columns["v(xdut.xcore.drv_pd)"]
    assert firings.count_firings(time, line, 260e-9, 400e-9 - 1e-12) == 0
    assert firings.count_firings(time, line, 400e-9, 600e-9) == 0


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(firings.FiringError):
        firings.report(tmp_path / "drives.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "drives.txt"
    text = CASE.read_text().splitlines()
    text[5] = text[5].replace("e-", "x-", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(firings.FiringError):
        firings.report(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "drives.txt"
    text = CASE.read_text().splitlines()
    text[7] = " ".join(text[7].split()[:3])
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(firings.FiringError):
        firings.report(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "drives.txt"
    path.write_text(CASE.read_text().replace("v(xdut.xcore.drv_sk)", "v(xdut.other)"))
    with pytest.raises(firings.FiringError):
        firings.report(path)


def test_main_fails_without_run_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert firings.main() != 0
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert firings.main() != 0
    shutil.copy(CASE, tmp_path / "drives.txt")
    assert firings.main() == 0
