# ------------------------------------------------------------------------------
# test_corrector.py    Known answers for the corrector bench
# ------------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from benches import corrector as bench
from tests.rtl_checks import copy_rtl, set_parameter
from measure.waveforms import MeasureError

CODES = bench.CODES
VDD = 1.8
PERIOD = bench.PERIOD_S


# ------------------------------------------------------------------------------
# Cell and logic parameters
# ------------------------------------------------------------------------------

def dcc_text(bits):
    pins = " ".join(f"code{bit}" for bit in range(bits - 1, -1, -1))
    return f"* dcc\n.subckt dcc ip in op on {pins}\n+ vbn vdd vss\nXM1 a b c d nfet\n.ends dcc\n"


def test_code_ports_follow_the_cell():
    assert bench.code_ports(dcc_text(7)) == [f"code{bit}" for bit in range(6, -1, -1)]
    assert len(bench.code_ports(dcc_text(8))) == 8


def test_code_ports_with_a_gap_fail():
    with pytest.raises(bench.CorrectorBenchError):
        bench.code_ports(dcc_text(7).replace(" code3", ""))
    with pytest.raises(bench.CorrectorBenchError):
        bench.code_ports("* no cell here\n")


def test_loop_parameters_read_once():
    text = ("parameter int FALLBACK = 64,\nparameter int SETTLE_CYCLES = 32\n"
            "cal_search #(.N (8), .FALLBACK (FALLBACK))")
    assert bench.loop_parameters(text) == {"width": 8, "fallback": 64}
    with pytest.raises(bench.CorrectorBenchError):
        bench.loop_parameters(text.replace("FALLBACK = 64", "FALLBACKS = 64"))
    with pytest.raises(bench.CorrectorBenchError):
        bench.loop_parameters(text + "\n.N (7)")


def test_design_takes_the_wait_from_the_logic(tmp_path):
    rtl = copy_rtl(tmp_path)
    set_parameter(rtl / "dcc_loop.sv", "SETTLE_CYCLES", "41")
    wait = bench.design(rtl)["wait"]
    assert (wait.cycles, wait.ns) == (38, 152.0)
    assert bench.read_time(1e-9, wait.cycles) == pytest.approx(1e-9 + 38 * 4e-9 - bench.READ_BEFORE_S)


def test_point_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DUTY_IN", "45.0")
    monkeypatch.setenv("SIGNOFF_COMPARATOR_PHASES", "8.0")
    assert bench.input_duty() == 45.0
    assert bench.phase_count() == 8
    for name, value in (("SIGNOFF_DUTY_IN", "forty"), ("SIGNOFF_DUTY_IN", "75"),
                        ("SIGNOFF_COMPARATOR_PHASES", "2.5"), ("SIGNOFF_COMPARATOR_PHASES", "0")):
        monkeypatch.setenv(name, value)
        with pytest.raises(bench.CorrectorBenchError):
            bench.input_duty() if name == "SIGNOFF_DUTY_IN" else bench.phase_count()
        monkeypatch.setenv(name, "45" if name == "SIGNOFF_DUTY_IN" else "1")
    monkeypatch.delenv("SIGNOFF_DUTY_IN")
    with pytest.raises(bench.CorrectorBenchError):
        bench.input_duty()


# ------------------------------------------------------------------------------
# Search paths
# ------------------------------------------------------------------------------

def test_search_path_known_answer():
    assert bench.search_path(71, 128) == [0, 127, 64, 96, 80, 72, 68, 70, 71]
    assert bench.search_path(0, 128) == [0]
    assert bench.search_path(128, 128) == [0, 127]


def test_previous_code_follows_every_path():
    for codes in (128, 256):
        for trip in range(1, codes):
            path = bench.search_path(trip, codes)
            for before, code in zip(path[:-1], path[1:]):
                # the top code is read again as the last probe when the trip is the top code
                if code != codes - 1 or before == 0:
                    assert bench.previous_code(code, 0, codes // 2, 0, codes) == before
    assert bench.previous_code(0, 0, 64, 71) == 64
    assert bench.previous_code(0, 1, 64, 71) == 71


def test_crossing_estimate_and_plan():
    line = {code: 50.0 + 0.177 * (code - 70) for code in (0, 32, 64, 96, 127)}
    assert bench.crossing_estimate(line, 128) == pytest.approx(70.0, abs=1e-6)
    stepped_back = {**line, 63: line[64] - 0.177, 64: line[64] - 0.78}
    assert bench.crossing_estimate(stepped_back, 128) == pytest.approx(70.0, abs=2.0)
    assert {0, 127, 64, 96, 80, 72, 68, 70, 71, 69}.issubset(bench.planned_codes(70.0, 128, 1))
    for garbled in ({64: 50.0}, {0: 60.0, 127: 40.0}, {0: 40.0, 127: float("nan")}):
        with pytest.raises(MeasureError):
            bench.crossing_estimate(garbled, 128)


# ------------------------------------------------------------------------------
# Tree waveforms
# ------------------------------------------------------------------------------

def square(time, duty_pct, swing=0.4, delay=100e-12, edge=20e-12):
    """Clock side crossing mid-swing upwards at delay after each source rising crossing, high for duty % of T."""
    phase = np.mod(time - bench.FIRST_RISE_S - delay, PERIOD)
    high = np.asarray(duty_pct) / 100 * PERIOD
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((high - phase) / edge + 0.5, 0, 1)
    next_rise = np.clip((phase - PERIOD) / edge + 0.5, 0, 1)
    return VDD - 0.6 + swing * np.maximum(np.minimum(rise, fall), next_rise)


def tree_columns(duty):
    time = np.arange(0, bench.tree_stop() + 1e-12, 1e-12)
    p = square(time, duty)
    n = 2 * (VDD - 0.4) - p
    return time, p, n


def test_settled_wave_reads_its_code():
    for code, duty in ((64, 48.8), (65, 51.2), (0, 40.0)):
        wave = bench.settled_wave(*tree_columns(duty), code)
        assert wave.code == code
        assert wave.duty_pct == pytest.approx(duty, abs=0.02)
        assert wave.p.size == round(PERIOD / bench.SAMPLE_S) + 1
    # residual of known sign and size, and the detector's view of it
    low, high = bench.settled_wave(*tree_columns(48.8), 64), bench.settled_wave(*tree_columns(51.2), 65)
    assert low.duty_pct - 50 == pytest.approx(-1.2, abs=0.02)
    assert high.duty_pct - 50 == pytest.approx(1.2, abs=0.02)
    assert high.mean_p - high.mean_n == pytest.approx(0.4 * 2 * 0.012, abs=2e-4)


def test_settled_wave_short_or_garbled_fails():
    time, p, n = tree_columns(50.5)
    short = time < bench.tree_stop() - PERIOD
    with pytest.raises(MeasureError):
        bench.settled_wave(time[short], p[short], n[short], 64)
    with pytest.raises(MeasureError):
        bench.settled_wave(time, p[:-1], n, 64)
    with pytest.raises(MeasureError):
        bench.settled_wave(time[::-1], p, n, 64)


def test_fourier_replay_known_sine():
    grid = np.arange(round(PERIOD / bench.SAMPLE_S) + 1) * bench.SAMPLE_S
    start = 1.5e-9
    wave = 1.4 + 0.2 * np.sin(2 * np.pi * grid / PERIOD + 0.3) + 0.05 * np.cos(2 * np.pi * 2 * grid / PERIOD)
    mean, settings = bench.replay_settings(wave, start, 3)
    assert mean == pytest.approx(1.4, abs=1e-9)
    assert settings[0][0] == pytest.approx(0.2, rel=1e-6)
    assert settings[1][0] == pytest.approx(0.05, rel=1e-6)
    assert settings[2][0] == pytest.approx(0.0, abs=1e-9)
    time = start + grid
    rebuilt = mean + sum(amplitude * np.sin(2 * np.pi * harmonic / PERIOD * time + np.radians(phase))
                         for harmonic, (amplitude, phase) in enumerate(settings, 1))
    assert rebuilt == pytest.approx(wave, abs=1e-9)


# ------------------------------------------------------------------------------
# Decisions and detector figures
# ------------------------------------------------------------------------------

def test_decision_reads_q():
    time = np.linspace(0, 70e-9, 701)
    assert bench.decision(time, np.full(701, VDD), 63e-9, VDD) == 1
    assert bench.decision(time, np.zeros(701), 63e-9, VDD) == 0
    with pytest.raises(MeasureError):
        bench.decision(time, np.full(701, VDD / 2), 63e-9, VDD)
    with pytest.raises(MeasureError):
        bench.decision(time, np.zeros(701), 80e-9, VDD)


def test_ripple_known_amplitude():
    time = np.linspace(0, 20e-9, 20001)
    ripple = 0.5e-3 * np.sin(2 * np.pi * time / PERIOD)
    gain = 8e-3
    assert bench.ripple_pct(time, 1.4 + ripple / 2, 1.4 - ripple / 2, 20e-9, gain) == pytest.approx(1e-3 / gain,
                                                                                                  rel=1e-3)
    with pytest.raises(MeasureError):
        bench.ripple_pct(time, 1.4 + ripple, 1.4 - ripple, 20e-9, 0.0)
    with pytest.raises(MeasureError):
        bench.ripple_pct(time, 1.4 + ripple, 1.4 - ripple, 30e-9, gain)


@pytest.mark.parametrize("wait", range(1, 61))
def test_ripple_run_ends_where_the_deck_stops_it(wait):
    first_edge, _ = bench.decision_start(0.0)
    stop = first_edge + wait * bench.LOGIC_PERIOD_S
    time = np.linspace(0, float(f"{stop:.6e}"), 4001)
    assert bench.ripple_pct(time, 1.4 + 0 * time, 1.4 + 0 * time, stop, 8e-3) == 0.0


def test_settle_time_known_exponential():
    tau, final, band, start = 10e-9, 0.1, 0.1e-3, 1.5e-9
    time = np.linspace(0, 200e-9, 200001)
    difference = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    settle = bench.settle_time(time, 1.4 + difference / 2, 1.4 - difference / 2, band, start)
    assert settle == pytest.approx(tau * np.log(final / band), abs=PERIOD)
    falling = bench.settle_time(time, 1.4 - difference / 2, 1.4 + difference / 2, band, start)
    assert falling == pytest.approx(settle, abs=1e-15)
    slow = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / (100 * tau))))
    with pytest.raises(MeasureError):
        bench.settle_time(time, 1.4 + slow / 2, 1.4 - slow / 2, band, start)


def test_time_constants_of_a_known_ladder():
    r1, c1, r2, c2 = 5e3, 1.2e-12, 10e3, 0.68e-12
    s = 2j * np.pi * bench.AC_HZ
    out = 1 / (1 + s * (r1 * c1 + r1 * c2 + r2 * c2) + s * s * r1 * c1 * r2 * c2)
    mid = out * (1 + s * r2 * c2)
    first, second, cross = bench.time_constants(mid, out)
    assert first == pytest.approx(r1 * c1, rel=1e-6)
    assert second == pytest.approx(r2 * c2, rel=1e-6)
    assert cross == pytest.approx(r1 * c2, rel=1e-6)


def test_worst_in_both_orders():
    assert bench.worst([0.3, -1.2, 0.9]) == -1.2
    assert bench.worst([0.9, -1.2, 0.3]) == -1.2
    assert bench.worst([-0.2, 0.1]) == bench.worst([0.1, -0.2]) == -0.2
    with pytest.raises(MeasureError):
        bench.worst([])


def test_same_devices():
    caps = [1.17e-12, 1.17e-12, 0.6e-12, 0.6e-12]
    bench.same_devices(caps, list(caps))
    with pytest.raises(MeasureError):
        bench.same_devices(caps, [1.17e-12, 1.1701e-12, 0.6e-12, 0.6e-12])
    with pytest.raises(MeasureError):
        bench.same_devices(caps, caps[:3])


# ------------------------------------------------------------------------------
# ngspice log and testbench output
# ------------------------------------------------------------------------------

def test_parse_log():
    text = f"device_xc1p = 1.17e-12\nac_mid_real = 0.73\n{bench.DONE}\n"
    assert bench.parse_log(text, "log") == {"device_xc1p": 1.17e-12, "ac_mid_real": 0.73}
    with pytest.raises(bench.CorrectorBenchError):
        bench.parse_log(text.replace(bench.DONE, ""), "log")
    with pytest.raises(bench.CorrectorBenchError):
        bench.parse_log("Error: no such vector\n" + text, "log")
    with pytest.raises(bench.CorrectorBenchError):
        bench.parse_log("ac_mid_real = 0.7\n" + text, "log")


GOOD = ["read = 0 0 64", "read = 127 0 0", "dcc_code = 70", "duty_fail = 0", "trip_straight = 71",
        "trip_swapped = 69", "reads = 2", "corrector_tb: DONE"]


def test_parse_logic():
    found = bench.parse_logic(GOOD)
    assert (found["dcc_code"], found["trip_straight"], found["trip_swapped"]) == (70, 71, 69)
    assert found["reads"] == [(0, 0, 64), (127, 0, 0)]
    missing = bench.parse_logic(["read = 0 0 64",
                                 "FATAL: corrector_tb: unfilled entry at code 96, swap 1, after code 64"])
    assert missing == {"missing": (96, 1, 64)}


@pytest.mark.parametrize("lines", [GOOD[:-1], [line for line in GOOD if not line.startswith("trip_swapped")],
                                   GOOD[:2] + ["dcc_code = seventy"] + GOOD[3:], GOOD[:2] + ["reads = 3"] + GOOD[2:],
                                   [line.replace("dcc_code = 70", f"dcc_code = {CODES}") for line in GOOD]])
def test_parse_logic_garbled_fails(lines):
    with pytest.raises(bench.CorrectorBenchError):
        bench.parse_logic(lines)


# ------------------------------------------------------------------------------
# Testbench on tables with a known answer
# ------------------------------------------------------------------------------

@pytest.fixture
def icarus():
    """A test that cannot run the testbench fails."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    assert not missing, f"{', '.join(missing)} is not installed"


CROSSING = CODES // 2 + 6


def table_with_crossing(crossing, offset_codes, fill=None):
    table = bench.Table(CODES)
    for code in range(CODES) if fill is None else fill:
        table.add(code, 0, 0, int(code < crossing + offset_codes))
        table.add(code, 1, 0, int(code >= crossing - offset_codes))
    return table


def test_table_marks_unfilled_and_conflicting_entries():
    table = bench.Table(CODES)
    table.add(5, 1, 64, 1)
    table.add(5, 1, 32, 1)
    lines = table.text("tt", 27, 50).splitlines()
    assert lines[4] == "f f 0" and lines[4 + 5] == "f 1 0"
    table.add(5, 1, 96, 0)
    with pytest.raises(bench.CorrectorBenchError):
        table.text("tt", 27, 50)


def test_logic_on_a_full_table(tmp_path, icarus):
    path = tmp_path / "table.mem"
    path.write_text(table_with_crossing(CROSSING, 1).text("tt", 27, 50))
    found = bench.run_logic(tmp_path, path)
    assert (found["dcc_code"], found["duty_fail"]) == (CROSSING, 0)
    assert (found["trip_straight"], found["trip_swapped"]) == (CROSSING + 1, CROSSING - 1)
    assert len(found["reads"]) == 2 * (bench.CODE_BITS + 2)
    assert found["reads"][0] == (0, 0, CODES // 2)


def test_logic_stops_on_an_unfilled_entry(tmp_path, icarus):
    path = tmp_path / "table.mem"
    path.write_text(table_with_crossing(CROSSING, 1, fill=[0, CODES - 1, CODES // 2]).text("tt", 27, 50))
    assert bench.run_logic(tmp_path, path) == {"missing": (CODES // 2 + CODES // 4, 0, CODES // 2)}


def test_logic_rejects_a_garbled_table(tmp_path, icarus):
    path = tmp_path / "table.mem"
    text = table_with_crossing(CROSSING, 1).text("tt", 27, 50).splitlines()
    text[10] = "3 0 0"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(bench.CorrectorBenchError):
        bench.run_logic(tmp_path, path)
    path.write_text("\n".join(text[:40]) + "\n")
    with pytest.raises(bench.CorrectorBenchError):
        bench.run_logic(tmp_path, path)
