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


def test_planned_codes_cover_the_paths_near_the_estimate():
    assert {0, 127, 64, 96, 80, 72, 68, 70, 71, 69}.issubset(bench.planned_codes(70.0, 128, 1))
    assert 66 not in bench.planned_codes(70.0, 128, 1)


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


# ------------------------------------------------------------------------------
# Offset point at the separation limit
# ------------------------------------------------------------------------------

def wave_at(code, duty, swing=0.4):
    """A wave whose mean difference follows the duty as a clock of the given swing per side would."""
    grid = np.zeros(round(PERIOD / bench.SAMPLE_S) + 1)
    difference = swing * 2 * (duty - 50) / 100
    return bench.Wave(code, duty, grid + VDD - 0.4 + difference / 2, grid + VDD - 0.4 - difference / 2)


def test_design_reads_the_tracking_parameters(tmp_path):
    rtl = copy_rtl(tmp_path)
    set_parameter(rtl / "dcc_loop.sv", "SEPARATION_LIMIT", "31")
    set_parameter(rtl / "dcc_loop.sv", "REST_PERIODS", "16")
    loop = bench.design(rtl)
    assert (loop["separation"], loop["rest_periods"], loop["track_cycles"]) == (31, 16, 250)


def test_offset_switch(monkeypatch):
    monkeypatch.delenv("SIGNOFF_COMPARATOR_OFFSET", raising=False)
    assert bench.offset_switch() is False
    monkeypatch.setenv("SIGNOFF_COMPARATOR_OFFSET", "1.0")
    assert bench.offset_switch() is True
    for text in ("0.5", "yes", "2"):
        monkeypatch.setenv("SIGNOFF_COMPARATOR_OFFSET", text)
        with pytest.raises(bench.CorrectorBenchError):
            bench.offset_switch()


def falling_inputs(step_v=1.5e-3, crossing=96.3, codes=range(40, 160)):
    """Detector inputs that fall by step_v a code and cross zero at crossing."""
    return {code: step_v * (crossing - code) for code in codes}


def test_offset_at_the_separation_limit_known_answer():
    inputs = falling_inputs()
    # swapped trip at 73: input below the offset first at 73; straight trip at 120
    bottom, top = bench.separation_offset(inputs, 73, 47)
    assert bottom == pytest.approx(max(inputs[73], -inputs[119]), abs=1e-12)
    assert top == pytest.approx(min(inputs[72], -inputs[120]), abs=1e-12)
    assert bottom < top
    offset = (bottom + top) / 2
    swapped = min(code for code in inputs if inputs[code] < offset)
    straight = min(code for code in inputs if inputs[code] + offset <= 0)
    assert (swapped, straight) == (73, 120)
    # off centre by five codes, no offset gives both trips
    bottom, top = bench.separation_offset(inputs, 68, 47)
    assert bottom >= top


def test_offset_at_the_separation_limit_needs_its_codes():
    inputs = falling_inputs()
    del inputs[119]
    with pytest.raises(bench.CorrectorBenchError):
        bench.separation_offset(inputs, 73, 47)


def test_separation_lows_centred_and_inside_the_range():
    assert bench.separation_lows(96.3, 47) == [73, 72, 74]
    assert bench.separation_lows(10.0, 47) == [1, 2]
    assert max(bench.separation_lows(250.0, 47)) + 47 <= CODES - 1


def test_offset_source_only_when_set():
    corner = {"header": bench.ROOT / "h.spice", "netlist": bench.ROOT / "n.spice", "vdd": VDD}
    plain = bench.common_lines(corner, ())
    assert "xcomparator detn detp swap cmpck q vdd 0 comparator" in plain
    assert not any(line.startswith("voffset") for line in plain)
    offset = bench.common_lines(corner, (), 0.026)
    assert f"boffset cmpp detn v = 2.600000e-02 * (1 - 2 * v(swap) / {VDD})" in offset
    assert "xcomparator cmpp detp swap cmpck q vdd 0 comparator" in offset


# ------------------------------------------------------------------------------
# Near-balance check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, PERIOD / 8 * 3])
def test_check_time_reads_the_first_decision(phase):
    first_edge, read = bench.check_times(phase)
    assert first_edge >= bench.START_SETTLE_S + PERIOD
    assert read == pytest.approx(first_edge + bench.LOGIC_PERIOD_S - bench.READ_BEFORE_S)


def test_check_deck_starts_settled_at_its_code_in_each_swap_state():
    corner = {"header": bench.ROOT / "h.spice", "netlist": bench.ROOT / "n.spice", "vdd": VDD}
    wave = square_wave_at(97, 50.1)
    text, read, outputs = bench.check_deck(corner, wave, [0, 1], 0.0, 55.0, name="check_a")
    lines = text.splitlines()
    assert outputs == ["check_a_0.txt", "check_a_1.txt"]
    assert "vcode0 code_source0 0 dc 1.8000" in lines and "vcode1 code_source1 0 dc 0.0000" in lines
    start = next(line for line in lines if line.startswith(".ic v(xdet"))
    assert f"v(detp)={wave.mean_p:.7f}" in start and f"v(detn)={wave.mean_n:.7f}" in start
    # the detector sits behind switches that close inside the measured period, before the first edge
    assert "xdet detinp detinn detp detn vdd 0 duty_det" in lines
    assert "sconnectp ck2gp detinp connect 0 connection" in lines
    connect = bench.connect_time(wave)
    assert bench.START_SETTLE_S < connect < bench.check_times(0.0)[0]
    # one run from its own operating point for each swap state, no swap change inside a run
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2
    assert lines[runs[0] - 1] == "alter vswap dc = 0.0000" and lines[runs[1] - 1] == "alter vswap dc = 1.8000"
    assert "wrdata check_a_1.txt v(q) v(detp) v(detn)" in lines
    assert not any(line.startswith("bck2g") or "PWL" in line and line.startswith("vswap") for line in lines)
    _, _, single = bench.check_deck(corner, wave, [1], 0.0, 55.0, name="check_b")
    assert single == ["check_b_1.txt"]


def check_table(values):
    table = bench.Table(CODES)
    for (code, swap), value in values.items():
        table.add(code, swap, code, value)
    return table


def test_near_balance_takes_both_sides_of_each_change():
    inputs = {code: 1.3e-3 * (96.4 - code) for code in range(90, 100)}
    # straight: 1 up to 96, 0 from 97; swapped: its own sense, 0 below 96
    values = {(code, 0): int(code <= 96) for code in (94, 95, 96, 97, 98)}
    values.update({(code, 1): int(code >= 96) for code in (95, 96, 97)})
    reads = [(code, swap, 0) for code, swap in values]
    chosen = bench.near_balance(reads, check_table(values), inputs)
    assert chosen == [(95, 1), (96, 0), (96, 1), (97, 0)]
    # a wider band takes the next codes too
    wider = bench.near_balance(reads, check_table(values), inputs, band_v=1.5e-3)
    assert (95, 0) in wider and (98, 0) in wider and (94, 0) not in wider


def test_near_balance_within_the_offset_bounds():
    inputs = {code: 2.2e-3 * (96.2 - code) for code in range(90, 100)}
    values = {(code, 0): int(code <= 96) for code in (95, 96, 97)}
    reads = [(code, 0, 0) for code, _ in values]
    # the change lies between +0.44 and -1.76 mV, and within +-1 mV by the offset's bounds
    assert bench.near_balance(reads, check_table(values), inputs) == [(96, 0), (97, 0)]
    limits = ((-1e-3, 1e-3), (-1e-3, 1e-3))
    assert bench.near_balance(reads, check_table(values), inputs, limits=limits) == [(96, 0)]
    guard = bench.Guard(1e-3, bias_v=2e-3)
    assert [list(item) for item in guard.thresholds()] == [pytest.approx([-3e-3, -1e-3])] * 2


def test_near_balance_skips_a_state_without_a_change():
    inputs = {code: 1.3e-3 * (96.4 - code) for code in range(90, 100)}
    values = {(code, 0): 1 for code in (94, 95)}
    assert bench.near_balance([(code, 0, 0) for code in (94, 95)], check_table(values), inputs) == []


def test_swap_steps_only_in_decks_that_need_them():
    corner = {"header": bench.ROOT / "h.spice", "netlist": bench.ROOT / "n.spice", "vdd": VDD, "option_temp": -40}
    waves = {code: wave_at(code, 50 + 0.2 * (code - 96)) for code in (95, 96)}
    plain = bench.decision_deck({key: corner[key] for key in ("header", "netlist", "vdd")}, [bench.Entry(96, 1, 95)],
                                waves, 38, 0.0)
    assert "vswap swap 0 0" in plain and "bswap" not in plain
    tracking = bench.decision_deck(corner, bench.tracking_entries(96), waves, 38, 0.0)
    assert "vswap swap 0 0" not in tracking
    assert "option temp = -40" in tracking
    lines = tracking.splitlines()
    assert lines.index("alter vswap_to dc = 1.8000") > lines.index("alter vswap_from dc = 0.0000")
    assert "bswap swap 0 v = v(swap_from) + v(gate) * (v(swap_to) - v(swap_from))" in lines


# ------------------------------------------------------------------------------
# Tracking plan
# ------------------------------------------------------------------------------

def test_other_temperature_ends():
    assert bench.other_temperature(105.0) == -40
    assert bench.other_temperature(-40.0) == 105
    assert bench.other_temperature(27.0) == 105


def test_duty_slope_and_tracked_estimate():
    line = {code: 50.0 + 0.173 * (code - 90.4) for code in (0, 64, 96, 128, 255)}
    slope = bench.duty_slope(line)
    assert slope == pytest.approx(0.173)
    assert bench.tracked_estimate({97: line[96] + 0.173}, slope) == pytest.approx(90.4)
    assert bench.tracked_estimate({97: 80.0, 90: 50.1, 200: 50.2}, 0.2) == pytest.approx(89.5)
    with pytest.raises(MeasureError):
        bench.duty_slope({5: 50.0})
    with pytest.raises(MeasureError):
        bench.tracked_estimate({}, 0.2)


def test_walk_codes_down_up_and_in_the_dead_band():
    assert bench.walk_codes(97, 89.6) == [97, 96, 95, 94, 93, 92, 91, 90]
    assert bench.walk_codes(90, 96.4) == [90, 91, 92, 93, 94, 95, 96]
    assert bench.walk_codes(97, 96.6) == [97]
    assert bench.walk_codes(97, 89.6, dead_band=23.5) == [97]
    assert bench.walk_codes(97, 80.0, dead_band=10.0) == [97, 96, 95, 94, 93, 92, 91]
    assert bench.walk_codes(3, 0.0) == [3, 2, 1]
    assert bench.walk_codes(CODES - 2, CODES - 1 + 5.0) == [CODES - 2, CODES - 1]


def test_tracking_entries_and_bound():
    assert bench.tracking_entries(93) == [bench.Entry(93, 0, 93), bench.Entry(93, 1, 93, True)]
    # 255 steps of two periods, the rest and three quiet periods, a microsecond each
    assert bench.tracking_bound_us(250, 32) == 2 * 255 + 32 + 3
    assert bench.tracking_bound_us(125, 32) == int(np.ceil((2 * 255 + 35) / 2))


TRACKED = GOOD[:-1] + ["track = 97 0 338", "track = 97 1 379", "dcc_code_tracked = 90", "track_steps = 9",
                       "track_reads = 2", "track_us = 49", "corrector_tb: DONE"]


def test_parse_logic_with_tracking():
    found = bench.parse_logic(TRACKED, tracking=True)
    assert (found["dcc_code"], found["dcc_code_tracked"], found["track_us"]) == (70, 90, 49)
    assert found["track_reads"] == [(97, 0, 338), (97, 1, 379)]
    missing = bench.parse_logic(GOOD[:-1] + ["track = 97 0 338",
                                             "FATAL: corrector_tb: unfilled tracking entry at code 96, swap 0, "
                                             "held 458 cycles"], tracking=True)
    assert missing == {"missing_track": (96, 0, 458)}
    with pytest.raises(bench.CorrectorBenchError):
        bench.parse_logic(TRACKED)
    with pytest.raises(bench.CorrectorBenchError):
        bench.parse_logic(GOOD, tracking=True)


@pytest.mark.parametrize("lines", [[line for line in TRACKED if not line.startswith("track_us")],
                                   [line.replace("track_reads = 2", "track_reads = 3") for line in TRACKED],
                                   [line.replace("dcc_code_tracked = 90", f"dcc_code_tracked = {CODES}")
                                    for line in TRACKED],
                                   [line.replace("track = 97 1 379", "track = 97 2 379") for line in TRACKED]])
def test_parse_logic_tracking_garbled_fails(lines):
    with pytest.raises(bench.CorrectorBenchError):
        bench.parse_logic(lines, tracking=True)


# ------------------------------------------------------------------------------
# Testbench tracking on tables with a known answer
# ------------------------------------------------------------------------------

def tracking_table(crossing, offset_codes=0, fill=None):
    table = bench.Table(CODES)
    for code in range(CODES) if fill is None else fill:
        table.add(code, 0, code, int(code < crossing + offset_codes))
        table.add(code, 1, code, int(code >= crossing - offset_codes))
    return table


def run_tracking(folder, calibration, tracking):
    table_path, track_path = folder / "table.mem", folder / "tracked.mem"
    table_path.write_text(calibration.text("tt", 105, 55))
    track_path.write_text(tracking.text("tt", -40, 55))
    return bench.run_logic(folder, table_path, track_path=track_path, track_us=bench.tracking_bound_us(250, 32))


def test_tracking_walks_down_to_the_crossing(tmp_path, icarus):
    found = run_tracking(tmp_path, table_with_crossing(CROSSING, 0), tracking_table(CROSSING - 3))
    assert (found["dcc_code"], found["dcc_code_tracked"]) == (CROSSING, CROSSING - 3)
    codes = [code for code, _, _ in found["track_reads"]]
    assert min(codes) == CROSSING - 4 and max(codes) == CROSSING
    assert min(held for _, _, held in found["track_reads"]) >= 2 * 38
    assert found["track_us"] < bench.tracking_bound_us(250, 32)


def test_tracking_holds_inside_the_dead_band(tmp_path, icarus):
    found = run_tracking(tmp_path, table_with_crossing(CROSSING, 0), tracking_table(CROSSING - 3, 5))
    assert (found["dcc_code_tracked"], found["track_steps"]) == (CROSSING, 0)
    assert {code for code, _, _ in found["track_reads"]} == {CROSSING}


def test_tracking_stops_on_an_unfilled_entry(tmp_path, icarus):
    found = run_tracking(tmp_path, table_with_crossing(CROSSING, 0),
                         tracking_table(CROSSING - 3, fill=range(CROSSING - 1, CROSSING + 1)))
    assert found["missing_track"][:2] == (CROSSING - 2, 0)
    assert found["missing_track"][2] >= 2 * 38


# ------------------------------------------------------------------------------
# Ripple at the comparator's pins
# ------------------------------------------------------------------------------

def square_wave_at(code, duty, swing=0.4):
    """One period of a clock of the given duty and swing per side, on the replay's grid."""
    time = np.arange(round(PERIOD / bench.SAMPLE_S) + 1) * bench.SAMPLE_S
    high = np.where(np.mod(time, PERIOD) < duty / 100 * PERIOD, 1.0, -1.0)
    return bench.Wave(code, duty, VDD - 0.4 + swing / 2 * high, VDD - 0.4 - swing / 2 * high)


def sin_amplitude(line):
    return line.split("= [")[1].split()[1]


def test_entries_feed_the_mean_and_add_the_ripple_at_the_pins():
    corner = {"header": bench.ROOT / "h.spice", "netlist": bench.ROOT / "n.spice", "vdd": VDD}
    waves = {code: square_wave_at(code, 50 + 0.2 * (code - 96)) for code in (95, 96)}
    text = bench.decision_deck(corner, [bench.Entry(96, 0, 95)], waves, 38, 0.0,
                               extra=[("ripple", 96, 96, True, 38)])
    lines = text.splitlines()
    assert "xcomparator ripn ripp swap cmpck q vdd 0 comparator" in lines
    assert f"bripp ripp detp v = v(gate) * v(r{bench.RIPPLE_HARMONICS}p)" in lines
    first, second = (index for index, line in enumerate(lines) if line.startswith("tran "))
    entry, extra = lines[:first], lines[first:second]
    # the entry: no harmonics into the detector, each one's ripple at the pins
    assert all(float(sin_amplitude(line)) == 0 for line in entry if line.startswith("alter @vh"))
    assert sum(line.startswith("alter @vr") and sin_amplitude(line) == "$&size" for line in entry) == \
        2 * bench.RIPPLE_HARMONICS
    first_size = next(index for index, line in enumerate(entry) if line.startswith("let size = ") and "* $size1" in line)
    assert entry.index('set size1 = "$&size"') < first_size
    # the detector's own runs: harmonics into the detector, no ripple at the pins
    assert any(line.startswith("alter @vh1p") and float(sin_amplitude(line)) > 0.1 for line in extra)
    assert all(sin_amplitude(line) == "0" for line in extra if line.startswith("alter @vr"))


# ------------------------------------------------------------------------------
# Prediction of the decisions
# ------------------------------------------------------------------------------

SLOPE_V = -0.4 / (CODES - 1)


def line_model(codes=(0, CODES - 1), spread=0.35):
    model = bench.DutyModel(spread=spread)
    for code in codes:
        model.add(code, 0.2 + SLOPE_V * code)
    return model


def test_model_bounds_known_answer():
    model = line_model()
    low, high = model.bounds(128)
    centre = 0.2 + SLOPE_V * 128
    # code 255 differs from 128 in bits worth 127, code 0 in bits worth 128
    assert (low, high) == pytest.approx((centre - 0.35 * abs(SLOPE_V) * 127, centre + 0.35 * abs(SLOPE_V) * 127))
    assert model.bounds(0) == (0.2, 0.2)
    assert model.crossing() == pytest.approx(127.5)
    assert model.crossing(0.1) == pytest.approx(63.75)


def test_model_bounds_follow_the_bits_across_a_carry():
    model = line_model((0, 127, 128, CODES - 1))
    # one bit from code 128, but seven from code 127 and its carry
    low, high = model.bounds(129)
    assert high - low == pytest.approx(2 * 0.35 * abs(SLOPE_V) * 1)
    low, high = model.bounds(126)
    assert high - low == pytest.approx(2 * 0.35 * abs(SLOPE_V) * 1)
    low, high = model.bounds(120)
    assert high - low == pytest.approx(2 * 0.35 * abs(SLOPE_V) * 7)


def test_model_check_that_misses_widens_the_spread():
    model = line_model((0, 128, CODES - 1))
    # 129 differs from 128 in one bit, so its bound is 0.35 of a step wide either side
    miss = model.add(129, 0.2 + SLOPE_V * 130)
    assert miss == pytest.approx(0.65 * abs(SLOPE_V))
    assert model.misses == [(129, miss)]
    assert not model.consistent()
    model.widen()
    assert model.consistent() and model.spread == pytest.approx(0.35 * 1.5 ** 3)


def test_model_widening_has_a_limit():
    model = line_model()
    model.add(128, 0.2 + SLOPE_V * 20)
    with pytest.raises(MeasureError):
        model.widen(limit=1.0)


def test_model_needs_both_range_ends_and_a_falling_input():
    model = bench.DutyModel()
    model.add(128, 0.0)
    with pytest.raises(MeasureError):
        model.bounds(100)
    rising = bench.DutyModel()
    rising.add(0, -0.2)
    rising.add(CODES - 1, 0.2)
    with pytest.raises(MeasureError):
        rising.bounds(100)


def test_guard_predicts_far_and_simulates_near_balance():
    guard = bench.Guard(1e-3)
    assert guard.predict(0, 5e-3, 6e-3) == 1
    assert guard.predict(0, -6e-3, -5e-3) == 0
    # swapped: the comparator sees minus the detector input
    assert guard.predict(1, 5e-3, 6e-3) == 0
    assert guard.predict(1, -6e-3, -5e-3) == 1
    # inside guard and offset, or a range that spans balance, goes to simulation
    assert guard.predict(0, 1.5e-3, 1.5e-3) is None
    assert guard.predict(0, -1.9e-3, -1.9e-3) is None
    assert guard.predict(0, -10e-3, 10e-3) is None
    assert guard.predict(0, 2.1e-3, 2.1e-3) == 1


def test_guard_learns_the_offset_and_fails_on_a_contradiction():
    guard = bench.Guard(5e-3)
    assert guard.predict(0, 4e-3, 4e-3) is None
    guard.learn(0, -0.5e-3, 1)            # offset above 0.5 mV less the guard
    assert guard.low[0] == pytest.approx(-0.5e-3)
    guard.learn(0, -2.0e-3, 0)
    assert guard.high[0] == pytest.approx(3.0e-3)
    assert guard.predict(0, 4e-3, 4e-3) == 1
    assert guard.predict(0, -4.1e-3, -4.1e-3) == 0
    assert guard.low[1] == -5e-3          # the other state keeps its bound
    with pytest.raises(MeasureError):
        guard.learn(0, 3.0e-3, 0)


def test_guard_bias_turns_over_with_the_swap_at_the_pins():
    guard = bench.Guard(0.1e-3, bias_v=30e-3)
    # with 30 mV of bench offset both states read 1 until the input passes it
    assert guard.predict(0, -25e-3, -25e-3) == 1
    assert guard.predict(1, 25e-3, 25e-3) == 1
    assert guard.predict(0, -35e-3, -35e-3) == 0
    assert guard.predict(1, 35e-3, 35e-3) == 0


def test_offset_bound_from_the_header():
    assert bench.offset_bound(".param MC_MM_SWITCH=0\n") == bench.OFFSET_BOUND_V
    assert bench.offset_bound(".param MC_MM_SWITCH=1\n") == pytest.approx(5 * 1.55e-3)
    with pytest.raises(bench.CorrectorBenchError):
        bench.offset_bound(".param mismatch_factor=1\n")


def test_start_level_interpolates_between_simulated_codes():
    waves = {code: wave_at(code, 45 + 0.04 * code) for code in (0, 100, CODES - 1)}
    level = bench.start_level(waves, 50)
    assert level.mean_p == pytest.approx((waves[0].mean_p + waves[100].mean_p) / 2)
    assert level.mean_n == pytest.approx((waves[0].mean_n + waves[100].mean_n) / 2)
    assert bench.start_level(waves, 100) == bench.Level(waves[100].mean_p, waves[100].mean_n)
    with pytest.raises(MeasureError):
        bench.start_level({}, 5)


def test_table_takes_simulated_entries_over_predictions_and_checks_them():
    table = bench.Table(CODES)
    table.predicted = {(10, 0): 1, (11, 0): 1}
    table.add(11, 0, 3, 1)
    assert table.has(10, 0, 99) and table.has(11, 0, 3) and not table.has(11, 0, 4)
    assert table.value(10, 0) == 1 and table.value(12, 0) == bench.UNFILLED
    table.add(10, 0, 5, 0)
    with pytest.raises(bench.CorrectorBenchError):
        table.value(10, 0)


def bench_at(tmp_path, mismatch=0):
    header = tmp_path / "header.spice"
    header.write_text(f".param MC_MM_SWITCH={mismatch}\n")
    corner = {"header": header, "folder": tmp_path, "corner": "tt", "temp": 27.0, "vdd": VDD}
    loop = {"fallback": 128, "wait": None}
    return bench.Bench(corner, 50.0, loop)


def test_bench_predicts_only_away_from_balance(tmp_path):
    point = bench_at(tmp_path)
    for code in (0, 99, 101, 102, CODES - 1):
        point.model.add(code, 1.3e-3 * (101.4 - code))
    table = bench.Table(CODES)
    point.predict(table)
    # 101 and 102 lie within the guard and the offset bound of balance
    assert (101, 0) not in table.predicted and (102, 0) not in table.predicted
    assert table.predicted[(99, 0)] == 1 and table.predicted[(99, 1)] == 0
    assert (100, 0) not in table.predicted
    assert table.predicted[(0, 0)] == 1 and table.predicted[(CODES - 1, 0)] == 0
    mismatch = bench_at(tmp_path, 1)
    mismatch.model = point.model
    wide = bench.Table(CODES)
    mismatch.predict(wide)
    assert (99, 0) not in wide.predicted and len(wide.predicted) < len(table.predicted)


def test_ripple_mean_time_of_a_square_clock():
    # a clock high for the first half period: its integral peaks mid-period and passes its mean at a quarter
    wave = square_wave_at(96, 50.0)
    assert bench.ripple_mean_time(wave) == pytest.approx(PERIOD / 4, abs=bench.SAMPLE_S)
    late = square_wave_at(96, 40.0)
    assert bench.ripple_mean_time(late) == pytest.approx(0.2 * PERIOD, abs=bench.SAMPLE_S)
    flat = bench.Wave(96, 50.0, np.full(51, 1.4), np.full(51, 1.4))
    with pytest.raises(MeasureError):
        bench.ripple_mean_time(flat)


def test_model_of_one_code_on_a_given_slope():
    model = bench.DutyModel(slope=SLOPE_V)
    model.add(90, 1e-3)
    assert model.consistent()
    low, high = model.bounds(91)
    assert (low + high) / 2 == pytest.approx(1e-3 + SLOPE_V)


def test_ripple_mean_time_across_the_period_end():
    # the clock rises a third into the period, so one crossing of its integral lies at the wrap
    wave = square_wave_at(96, 50.0)
    shift = round(PERIOD / 3 / bench.SAMPLE_S)
    moved = bench.Wave(96, 50.0, np.append(np.roll(wave.p[:-1], shift), np.roll(wave.p[:-1], shift)[0]),
                       np.append(np.roll(wave.n[:-1], shift), np.roll(wave.n[:-1], shift)[0]))
    assert bench.ripple_mean_time(moved) == pytest.approx(PERIOD / 4 + shift * bench.SAMPLE_S - PERIOD / 2,
                                                         abs=bench.SAMPLE_S)


# ------------------------------------------------------------------------------
# Offset of a mismatch sample's comparator
# ------------------------------------------------------------------------------

RAMP = np.linspace(-8e-3, 8e-3, 65)[1:]


def test_ramp_offset_known_answer_in_both_states():
    # straight: reads 1 once the input passes -1.3 mV, so the offset is +1.3 mV
    straight = [int(value > -1.3e-3) for value in RAMP]
    low, high = bench.ramp_offset(RAMP, straight, 0, margin_v=0.0)
    assert low < 1.3e-3 < high and high - low == pytest.approx(0.25e-3)
    # swapped: reads 0 once the input passes its offset of -2.1 mV
    swapped = [int(value < -2.1e-3) for value in RAMP]
    low, high = bench.ramp_offset(RAMP, swapped, 1, margin_v=0.0)
    assert low < -2.1e-3 < high and high - low == pytest.approx(0.25e-3)
    assert bench.ramp_offset(RAMP, straight, 0)[0] == pytest.approx(bench.ramp_offset(RAMP, straight, 0, 0.0)[0]
                                                                     - bench.RAMP_MARGIN_V)


def test_ramp_offset_widens_over_toggling_and_unsettled_reads():
    toggling = [int(value > -1.3e-3) for value in RAMP]
    index = toggling.index(1)
    toggling[index + 1] = 0
    toggling[index - 2] = None
    low, high = bench.ramp_offset(RAMP, toggling, 0, margin_v=0.0)
    assert high - low == pytest.approx(5 * 0.25e-3)
    assert low < 1.3e-3 < high


def test_ramp_offset_without_a_change_or_garbled_fails():
    with pytest.raises(MeasureError):
        bench.ramp_offset(RAMP, [1] * RAMP.size, 0)
    with pytest.raises(MeasureError):
        bench.ramp_offset(RAMP, [int(value > 0) for value in RAMP], 1)
    with pytest.raises(MeasureError):
        bench.ramp_offset(RAMP[::-1], [int(value > 0) for value in RAMP], 0)
    with pytest.raises(MeasureError):
        bench.ramp_offset(RAMP[:-1], [int(value > 0) for value in RAMP], 0)


def test_guard_takes_a_measured_offset():
    guard = bench.Guard(7.75e-3)
    guard.measured(0, 1.0e-3, 1.75e-3)
    assert (guard.low[0], guard.high[0]) == (1.0e-3, 1.75e-3) and guard.low[1] == -7.75e-3
    with pytest.raises(MeasureError):
        guard.measured(1, 9e-3, 10e-3)


def test_ramp_deck_holds_the_detector_and_ramps_the_pins():
    corner = {"header": bench.ROOT / "h.spice", "netlist": bench.ROOT / "n.spice", "vdd": VDD}
    text, reads = bench.ramp_deck(corner, 1.35)
    lines = text.splitlines()
    assert "xcomparator rampn rampp swap cmpck q vdd 0 comparator" in lines
    assert "vinp ck2gp 0 dc 1.3500000" in lines and "vinn ck2gn 0 dc 1.3500000" in lines
    assert "brampn rampn detn v = v(ramp) / 2" in lines and "brampp rampp detp v = -v(ramp) / 2" in lines
    assert len(reads) == bench.RAMP_PERIODS
    assert np.diff(reads) == pytest.approx([bench.LOGIC_PERIOD_S] * (bench.RAMP_PERIODS - 1))
    assert [line for line in lines if line.startswith("alter vswap")] == ["alter vswap dc = 0.0000",
                                                                         "alter vswap dc = 1.8000"]


def test_widest_offset_range_in_both_orders():
    narrow, wide = (1.0e-3, 1.2e-3), (0.5e-3, 1.5e-3)
    assert bench.widest({73: narrow, 72: wide}) == 72
    assert bench.widest({72: narrow, 73: wide}) == 73
    assert bench.widest({74: wide, 73: wide}) == 73
    with pytest.raises(MeasureError):
        bench.widest({})
