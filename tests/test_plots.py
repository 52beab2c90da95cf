import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_wrdata_goes_before_the_last_control_block_end():
    deck = "title\n.control\ntran 1n 1u\n.endc\n.control\nmeas tran x avg v(a)\n.endc\n.end\n"
    lines = plots.with_wrdata(deck, "plot.dat", "v(a)").splitlines()
    assert lines[-3:] == ["wrdata plot.dat v(a)", ".endc", ".end"]
    assert lines.count("wrdata plot.dat v(a)") == 1


def test_deck_without_control_block_fails():
    with pytest.raises(plots.PlotError):
        plots.with_wrdata("title\nr1 a 0 1k\n.end\n", "plot.dat", "v(a)")


def test_wrdata_columns_are_split_into_scale_and_vectors(tmp_path):
    data = tmp_path / "plot.dat"
    data.write_text("0 1.8 0 -2.0\n1e-9 1.7 1e-9 -3.0\n2e-9 1.75 2e-9 -4.0\n")
    table = plots.read_wrdata(data, 2)
    assert table.shape == (3, 3)
    assert table[1, 0] == pytest.approx(1e-9)
    assert table[1, 1] == pytest.approx(1.7)
    assert table[2, 2] == pytest.approx(-4.0)


def test_wrdata_with_wrong_columns_or_missing_fails(tmp_path):
    data = tmp_path / "plot.dat"
    data.write_text("0 1.8\n1e-9 1.7\n")
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(data, 2)
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(tmp_path / "absent.dat", 1)


def test_trim_figures_are_read_from_the_log():
    figures = plots.printed_figures(CASES / "plots_trim_command.log")
    assert figures["vout_error_pct"] == pytest.approx([-0.21, 0.12, -0.35])
    assert figures["untrimmed_error_pct"] == pytest.approx([2.95])


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("vout_error_pct = -0.2l\n")
    with pytest.raises(plots.PlotError):
        plots.printed_figures(log)


def test_worst_error_keeps_its_sign_in_either_order():
    assert plots.worst_error([0.12, -0.35, 0.30]) == pytest.approx(-0.35)
    assert plots.worst_error([0.30, -0.35, 0.12]) == pytest.approx(-0.35)
    assert plots.worst_error([0.40, -0.35]) == pytest.approx(0.40)
    assert plots.worst_error([-0.35, 0.40]) == pytest.approx(0.40)
    with pytest.raises(plots.PlotError):
        plots.worst_error([])


def test_run_folder_names_corner_and_reference_shift():
    assert plots.parse_folder("ss_hot_vref_shift_-0.03") == ("ss_hot", pytest.approx(-0.03))
    assert plots.parse_folder("tt_vref_shift_0.02") == ("tt", pytest.approx(0.02))
    with pytest.raises(plots.PlotError):
        plots.parse_folder("tt")
