# ------------------------------------------------------------------------------
# test_driver_bench.py    Driver bench runs per corner and its log parsing
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from benches import driver
from benches.lane_deck import Codes

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("signoff/cotbin.limits.toml", "signoff/cotbin.toml")
CROSSED = ("ss_cold", "ff_hot_low", "ss_rc_low", "ff_rc_high")
CODES = Codes(26, 29, 31, 24, 128)


def corner(name, vdd=1.71):
    return {"vdd": vdd, "header": Path("header.spice"), "netlist": Path("cells.spice"), "folder": Path("."),
            "corner": name, "temp": 105.0}


def analyses(text):
    words = [line.split()[0] for line in text.splitlines() if line.strip()]
    return {kind: words.count(kind) for kind in ("dc", "op", "ac", "tran")}


# ------------------------------------------------------------------------------
# Runs at each corner
# ------------------------------------------------------------------------------

def test_slow_corner_and_crossed_corners_run_everything():
    for name in ("ss", *CROSSED):
        assert driver.slow_rows_read(name)
    assert analyses(driver.deck(corner("ss"), CODES, True)) == {"dc": 1, "op": 3, "ac": 2, "tran": 32}


def test_typical_and_fast_corners_run_the_return_loss_alone():
    for name in ("tt", "ff"):
        assert not driver.slow_rows_read(name)
    text = driver.deck(corner("tt", 1.8), CODES, False)
    assert analyses(text) == {"dc": 0, "op": 0, "ac": 2, "tran": 0}
    selects = [line for line in text.splitlines() if line.startswith("alter vselect dc")]
    assert selects == ["alter vselect dc = 24"]


def test_every_driver_row_is_printed_where_it_stands():
    """Each row on a driver figure, at each sign-off corner where it stands, finds its figure printed."""
    limits, config = (tomllib.loads((ROOT / name).read_text()) for name in CONFIGS)
    corners = [entry["name"] for entry in limits["corner"]]
    assert sorted(corners) == sorted(driver.SIGNOFF_CORNERS)
    rows = [row for row in limits["spec"] + config["spec"] if row["figure"].startswith("driver.")]
    assert len(rows) == 7
    return_loss_only = driver.figures_of({"rl_worst_db": [-17.5]}, None, CODES, False)
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        for name in row.get("corners", corners):
            if not driver.slow_rows_read(name):
                assert figure in return_loss_only, f"{row['name']} stands at {name}, where {figure} is not run"


# ------------------------------------------------------------------------------
# Missing or garbled output
# ------------------------------------------------------------------------------

LOG = "rl_worst_db = -17.6156\nterm_codes = 22 19\ndriver_bench_done\n"


def test_log_values_are_read():
    values = driver.parse_log(LOG, 0, "driver.log")
    assert values["rl_worst_db"] == [-17.6156]
    assert values["term_codes"] == [22.0, 19.0]


@pytest.mark.parametrize("text, code", [
    (LOG.replace("driver_bench_done\n", ""), 0),
    (LOG, 1),
    ("Error: no such vector v(padq)\n" + LOG, 0),
    (LOG + "rl_worst_db = -17.6\n", 0),
])
def test_a_broken_run_fails(text, code):
    with pytest.raises(driver.DriverBenchError):
        driver.parse_log(text, code, "driver.log")


@pytest.mark.parametrize("line", ["rl_worst_db = nan", "rl_worst_db = -17.6 dB", "rl_worst_db = inf", ""])
def test_a_missing_or_garbled_figure_fails(line):
    values = driver.parse_log(f"{line}\ndriver_bench_done\n", 0, "driver.log")
    with pytest.raises(driver.DriverBenchError):
        driver.figures_of(values, None, CODES, False)
