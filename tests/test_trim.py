import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)

# Lines as ngspice 45 prints them in batch mode
GOOD_LOG = """\
Note: Compatibility modes selected: hs a
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Warning: Model issue on line 119 :
tb_vout_light       =  1.812600e+00 from=  2.800000e-06 to=  3.000000e-06
tb_done             =  1.800000e+00
tb_code4            =  1.799990e+00
Note: Simulation executed from .control section
"""


# ARITHMETIC

def test_error_pct_known_answer():
    assert trim.error_pct(1.827) == pytest.approx(1.5, abs=1e-9)
    assert trim.error_pct(1.773) == pytest.approx(-1.5, abs=1e-9)
    assert trim.error_pct(1.8) == pytest.approx(0.0, abs=1e-12)


def test_code_is_read_msb_first():
    assert trim.code_from_levels([1.8, 0.0, 0.0, 1.79, 0.01], 1.8) == 18
    assert trim.code_from_levels([0.0, 1.62, 1.62, 0.0, 1.62], 1.62) == 13


def test_code_levels_round_trip():
    for code in (0, 1, 16, 18, 31):
        levels = [1.8 * bit for bit in trim.code_levels(code)]
        assert trim.code_from_levels(levels, 1.8) == code


def test_code_rejects_bad_levels():
    with pytest.raises(trim.TrimError):
        trim.code_from_levels([1.8, 0.9, 0.0, 0.0, 0.0], 1.8)
    with pytest.raises(trim.TrimError):
        trim.code_from_levels([1.8, 0.0, 0.0, 0.0], 1.8)
    with pytest.raises(trim.TrimError):
        trim.code_levels(32)


# PARSING

def test_parse_known_log():
    values = trim.parse_measures(GOOD_LOG, ["tb_vout_light", "tb_done", "tb_code4"])
    assert values["tb_vout_light"] == pytest.approx(1.8126)
    assert values["tb_done"] == pytest.approx(1.8)


def test_parse_missing_measure_fails():
    with pytest.raises(trim.TrimError, match="tb_vout_mid"):
        trim.parse_measures(GOOD_LOG, ["tb_vout_light", "tb_vout_mid"])


def test_parse_empty_log_fails():
    with pytest.raises(trim.TrimError):
        trim.parse_measures("", ["tb_done"])


def test_parse_garbled_number_fails():
    garbled = GOOD_LOG.replace("1.800000e+00", "1.8000#0e+00")
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.parse_measures(garbled, ["tb_done"])


def test_parse_repeated_measure_fails():
    with pytest.raises(trim.TrimError, match="twice"):
        trim.parse_measures(GOOD_LOG + "tb_done = 0.0\n", ["tb_done"])


@pytest.mark.parametrize("line", [
    "Error: measure  tb_vout_mid  :  out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-06",
    "This VVP simulation has already run and can not be reused",
    " meas tran tb_vout_heavy avg v(vload) from=5.8e-06 to=6e-06 failed!",
    "Error: no such vector as v(vload).",
])
def test_parse_error_lines_fail(line):
    with pytest.raises(trim.TrimError):
        trim.parse_measures(GOOD_LOG + line + "\n", ["tb_done"])


def test_parse_clipped_window_fails():
    clipped = "tb_vout_untrimmed   =  0.000000e+00 from=  2.410000e-05 to=  2.400000e-05\n"
    with pytest.raises(trim.TrimError, match="empty window"):
        trim.parse_measures(clipped, ["tb_vout_untrimmed"])


# DECKS

SETUP = {
    "header": "/nowhere/header.spice",
    "netlist": "/nowhere/cells.spice",
    "top": "/nowhere/ldo_top.spice",
    "logic": "/nowhere/trim_sar_cosim.vvp",
    "vref_shift": -0.03,
    "temp": -40.0,
    "vdd": 3.0,
    "vddl": 1.8,
}


def decks(code=18):
    template = (ROOT / "benches" / "trim.sp.in").read_text()
    return (trim.trim_deck(template, SETUP), trim.judge_deck(template, SETUP, code),
            trim.dc_deck(template, SETUP, code))


def test_decks_fill_every_field():
    trim_deck, judge_deck, dc_deck = decks()
    for deck in (trim_deck, judge_deck, dc_deck):
        assert "@" not in deck
        assert "(1+(-0.03))" in deck
    assert ".temp 27" in trim_deck and ".param vin_level=3.3" in trim_deck
    for deck in (judge_deck, dc_deck):
        assert ".temp -40.0" in deck and ".param vin_level=3.0" in deck


def test_decks_share_the_circuit():
    # Mismatch is drawn per kit instance in order, so every run must list the same ones.
    kept = re.compile(r"^[xrc]", re.IGNORECASE)
    lists = [[line for line in deck.splitlines() if kept.match(line)] for deck in decks()]
    assert lists[0] == lists[1] == lists[2]


def test_trim_starts_untrimmed_and_judge_feeds_the_code():
    trim_deck, judge_deck, _ = decks(18)
    stored = re.compile(r"^vstored(\d) stored\d 0 (.+)$", re.MULTILINE)
    assert dict(stored.findall(trim_deck)) == {"4": "{vddl}", "3": "0", "2": "0", "1": "0", "0": "0"}
    # 18 from power-up, then 16 for the untrimmed reading
    first = {bit: wave.split()[1] for bit, wave in stored.findall(judge_deck)}
    last = {bit: wave.split()[-1].rstrip(")") for bit, wave in stored.findall(judge_deck)}
    assert first == {"4": "{vddl}", "3": "0", "2": "0", "1": "{vddl}", "0": "0"}
    assert last == {"4": "{vddl}", "3": "0", "2": "0", "1": "0", "0": "0"}
    assert "vclk clk_force 0 0" in judge_deck and "pulse(" in trim_deck


def test_trim_read_follows_done():
    # done rises on the edge that decides the LSB, five bits after the edge that sees start
    edges = int(re.search(r"localparam int EDGES_PER_BIT = (\d+);",
                          (ROOT / "logic" / "trim_sar.sv").read_text()).group(1))
    seen = trim.CLOCK_DELAY + math.ceil((trim.T_START - trim.CLOCK_DELAY) / trim.CLOCK_PERIOD) * trim.CLOCK_PERIOD
    done = seen + trim.CODE_BITS * edges * trim.CLOCK_PERIOD
    assert done < trim.TRIM_READ < min(done + trim.CLOCK_PERIOD / 2, trim.TRIM_STOP)
    trim_deck, _, _ = decks()
    read = float(re.search(r"tb_done find v\(done\) at=(\S+)", trim_deck).group(1))
    stop = float(re.search(r"^tran 1n (\S+)", trim_deck, re.MULTILINE).group(1))
    assert read == pytest.approx(trim.TRIM_READ) and stop == pytest.approx(trim.TRIM_STOP)


def test_judge_windows_close_each_load():
    _, judge_deck, _ = decks()
    ends = trim.segment_ends()
    load = re.search(r"^iload vload 0 pwl\((.*)\)$", judge_deck, re.MULTILINE).group(1).split()
    times, currents = [float(x) for x in load[0::2]], [float(x) for x in load[1::2]]
    assert times == sorted(times)
    for (name, current), end in zip(trim.JUDGE_LOADS, ends):
        window = re.search(rf"tb_vout_{name} avg v\(vload\) from=(\S+) to=(\S+)", judge_deck)
        start, stop = float(window.group(1)), float(window.group(2))
        assert stop == pytest.approx(end) and stop - start == pytest.approx(trim.WINDOW)
        # the load in force when the window opens
        index = max(i for i, t in enumerate(times) if t <= start)
        assert currents[index] == pytest.approx(current)
    stop = float(re.search(r"^tran 1n (\S+)", judge_deck, re.MULTILINE).group(1))
    assert stop > ends[-1]


def test_dc_deck_codes_and_loads():
    _, _, dc_deck = decks(18)
    assert "vcode4 code4_drive 0 dc 1.8" in dc_deck and "vcode3 code3_drive 0 dc 0" in dc_deck
    assert "vcode1 code1_drive 0 dc 1.8" in dc_deck
    loads = re.findall(r"alter iload dc=(\S+)", dc_deck)
    assert [float(load) for load in loads] == [1e-4, 1e-3, 1e-2, 1e-3]
    untrimmed = dc_deck[dc_deck.index("let tb_dc_heavy"):]
    assert "alter vcode4 dc=1.8" in untrimmed and "alter vcode1 dc=0" in untrimmed


def test_unfilled_field_fails():
    with pytest.raises(trim.TrimError, match="@VIN@"):
        trim.render("v1 a 0 @VIN@", {})


def test_trim_deck_names_the_image_in_lower_case():
    # ngspice lower-cases sim_args, so the deck must name the run folder's own copy
    template = (ROOT / "benches" / "trim.sp.in").read_text()
    deck = trim.trim_deck(template, {**SETUP, "logic": trim.LOCAL_IMAGE})
    assert f'sim_args=["{trim.LOCAL_IMAGE}"]' in deck
    assert trim.LOCAL_IMAGE == trim.LOCAL_IMAGE.lower() and "/" not in trim.LOCAL_IMAGE
