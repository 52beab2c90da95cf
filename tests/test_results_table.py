import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def rows_and_report():
    rows = results_table.read_rows([CASES / "results_limits.toml"])
    report = json.loads((CASES / "results_report.json").read_text())
    return rows, report


def test_each_status_and_source():
    rows, report = rows_and_report()
    lines = results_table.table(report, rows).splitlines()[2:]
    cells = {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in lines}
    assert cells["Undershoot"][2:6] == ["313 mV", "ss_hot", "extracted core", "missed, pending |"]
    assert cells["Phase margin"][2:3] == ["61.22 deg"]
    assert cells["Offset"][4:6] == ["schematic", "FAILED |"]
    assert cells["Rejection"][5] == "missed (stretch) |"
    assert cells["Leakage"][2:4] == ["231 to 867.9 nA", "all runs"]
    assert cells["Failures"][2:6] == ["0", "none", "RTL", "met |"]


def test_garbled_figure_fails():
    rows, report = rows_and_report()
    report["checks"]["spec"]["items"][1]["text"] = "sixty degrees"
    with pytest.raises(results_table.TableError):
        results_table.table(report, rows)


def test_missing_row_fails():
    rows, report = rows_and_report()
    del report["checks"]["spec"]["items"][0]
    with pytest.raises(results_table.TableError):
        results_table.table(report, rows)


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("no table here\n")
    report = tmp_path / "report.json"
    report.write_text((CASES / "results_report.json").read_text())
    sys.argv = ["results_table", str(report), "--limits", str(CASES / "results_limits.toml"), "--write", str(document)]
    with pytest.raises(results_table.TableError):
        results_table.main()
