# ------------------------------------------------------------------------------
# test_eye.py    Known answers for the far-end eye and decoder
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, measure_eye, read_raw, read_wrdata
from tests.patterns import precode, prbs7

CASES = Path(__file__).resolve().parent / "cases"

# ------------------------------------------------------------------------------
# Pattern and timing
# ------------------------------------------------------------------------------

UI          = 250e-12
STEP        = 0.5e-12          # waveform sampling
START       = 1e-9             # bit 0 begins here
BITS        = 150
WINDOW      = (12, 139)        # 127 bits
LATENCY     = 3
T_REF       = START - LATENCY * UI
LEVEL_LOW   = -0.25            # V, level 0
CLOCK_HIGH  = 1.0
CLOCK_EDGE  = 10e-12
RAMP_UI     = 1.5              # transition length of the ideal pattern


def duo_levels(coded):
    return coded + np.concatenate(([0], coded[:-1]))


def level_volts(spacing_lower, spacing_upper):
    return np.array([LEVEL_LOW, LEVEL_LOW + spacing_lower,
                     LEVEL_LOW + spacing_lower + spacing_upper])


def time_axis():
    return np.arange(START - 4 * UI, START + (BITS + 4) * UI, STEP)


def ramped(levels, boundaries, ramp):
    """Each level step is a linear ramp of length ramp centred on its boundary; steps add."""
    steps = np.diff(levels)
    times = boundaries[1:len(levels)]
    corners = np.unique(np.concatenate((times - ramp / 2, times + ramp / 2)))
    values = levels[0] + np.clip((corners[:, None] - times) / ramp + 0.5, 0, 1) @ steps
    time = time_axis()
    return time, np.interp(time, corners, values)


def clock(offset_ui, period=UI, drop=None):
    """Rising edges at the bit centres plus offset_ui, 50 % duty, linear edges."""
    count = int(np.ceil((BITS + 12) * UI / period))
    edges = START + (offset_ui + 0.5 - 6) * UI + np.arange(count) * period
    if drop is not None:
        edges = np.delete(edges, drop)
    half = CLOCK_EDGE / 2
    corners = np.column_stack((edges - half, edges + half,
                               edges + period / 2 - half, edges + period / 2 + half)).ravel()
    values = np.tile([0.0, CLOCK_HIGH, CLOCK_HIGH, 0.0], edges.size)
    time = np.arange(START - 5 * UI, START + (BITS + 5) * UI, 1e-12)
    return time, np.interp(time, corners, values)


def ideal_pattern(spacing_lower, spacing_upper, ramp_ui=RAMP_UI):
    data = prbs7(BITS)
    coded = precode(data)
    levels = level_volts(spacing_lower, spacing_upper)[duo_levels(coded)]
    boundaries = START + np.arange(BITS + 1) * UI
    time, volts = ramped(levels, boundaries, ramp_ui * UI)
    return time, volts, coded, data


def measure(time, volts, coded, data, clock_wave, **changes):
    arguments = dict(ui=UI, t_ref=T_REF, latency_ui=LATENCY, window=WINDOW, polarity=1,
                     clock_threshold=CLOCK_HIGH / 2)
    arguments.update(changes)
    return measure_eye(time, volts, clock_wave[0], clock_wave[1], coded, data, **arguments)


# ------------------------------------------------------------------------------
# Ideal 1 + z^-1 pattern
# ------------------------------------------------------------------------------

# With 1.5 UI ramps each sample at offset x from its bit centre is the mean of
# the levels over x +- 0.75 UI.  The lowest level-2 sample is pattern 1,2,1 and
# the highest level-1 sample is 1,1,2 (2,1,2 cannot occur after the precoder),
# so at x = 0 the eye spans 2 - 1/3 down to 1 + 1/6 of its spacing D.  Height is
# D/2 and the threshold sits D/12 below the midpoint.  The 1,1,2 sample reaches
# that threshold at 0.25 + x = 1.5 * 5/12, so x = 0.375 and the width is 0.75 UI.
# The lower eye is the mirror image.
HAND_HEIGHT = 1 / 2
HAND_WIDTH_UI = 0.75
HAND_THRESHOLD_SHIFT = 1 / 12


@pytest.mark.parametrize("spacing_lower, spacing_upper", [(0.20, 0.30), (0.30, 0.20)])
def test_ideal_pattern_heights_and_widths(spacing_lower, spacing_upper):
    time, volts, coded, data = ideal_pattern(spacing_lower, spacing_upper)
    result = measure(time, volts, coded, data, clock(0.0))
    levels = level_volts(spacing_lower, spacing_upper)

    assert result.eye_upper_mv == pytest.approx(1e3 * HAND_HEIGHT * spacing_upper, rel=1e-6)
    assert result.eye_lower_mv == pytest.approx(1e3 * HAND_HEIGHT * spacing_lower, rel=1e-6)
    assert result.eye_upper_ui == pytest.approx(HAND_WIDTH_UI, abs=1e-4)
    assert result.eye_lower_ui == pytest.approx(HAND_WIDTH_UI, abs=1e-4)
    assert result.centre_upper_ui == pytest.approx(0.0, abs=1e-4)
    assert result.centre_lower_ui == pytest.approx(0.0, abs=1e-4)

    upper_threshold = (levels[1] + levels[2]) / 2 - HAND_THRESHOLD_SHIFT * spacing_upper
    lower_threshold = (levels[0] + levels[1]) / 2 + HAND_THRESHOLD_SHIFT * spacing_lower
    assert result.threshold_upper_mv == pytest.approx(1e3 * upper_threshold, abs=1e-3)
    assert result.threshold_lower_mv == pytest.approx(1e3 * lower_threshold, abs=1e-3)

    assert result.sampling_phase_ui == 0.0
    assert result.bit_errors == 0
    assert result.bits_compared == WINDOW[1] - WINDOW[0]


# Knots at the bit centres, level 0 moved 0.2 UI late, straight lines between.
# The upper eye is a triangle of height Du peaked at 0.  The lower eye has a
# flat top of Dl / 1.2 from 0 to 0.2 UI, with its best phase in the middle.
# The decision follows whichever eye is smaller.
SKEW_UI = 0.2


def skewed_pattern(spacing_lower, spacing_upper):
    data = prbs7(BITS)
    coded = precode(data)
    steps = duo_levels(coded)
    knots = START + (np.arange(BITS) + 0.5 + SKEW_UI * (steps == 0)) * UI
    time = time_axis()
    volts = np.interp(time, knots, level_volts(spacing_lower, spacing_upper)[steps])
    return time, volts, coded, data


@pytest.mark.parametrize("spacing_lower, spacing_upper, phase", [(0.30, 0.20, 0.0),
                                                                 (0.20, 0.30, SKEW_UI / 2)])
def test_decision_follows_smaller_eye(spacing_lower, spacing_upper, phase):
    time, volts, coded, data = skewed_pattern(spacing_lower, spacing_upper)
    result = measure(time, volts, coded, data, clock(0.0))

    assert result.eye_upper_mv == pytest.approx(1e3 * spacing_upper, rel=1e-6)
    assert result.eye_lower_mv == pytest.approx(1e3 * spacing_lower / (1 + SKEW_UI), rel=1e-6)
    assert result.upper.best_phase_ui == pytest.approx(0.0, abs=1e-9)
    assert result.lower.best_phase_ui == pytest.approx(SKEW_UI / 2, abs=1e-9)
    assert result.centre_lower_ui == pytest.approx(SKEW_UI / 2, abs=1e-4)
    assert result.eye_lower_ui == pytest.approx(1.0, abs=1e-4)
    assert result.sampling_phase_ui == pytest.approx(phase, abs=1e-9)
    assert result.bit_errors == 0


# ------------------------------------------------------------------------------
# Wrong sampling edge (DR-13)
# ------------------------------------------------------------------------------

def test_inverted_clock_moves_centre_half_ui():
    time, volts, coded, data = ideal_pattern(0.20, 0.30)
    clock_time, clock_volts = clock(-0.1)
    normal = measure(time, volts, coded, data, (clock_time, clock_volts))
    inverted = measure(time, volts, coded, data, (clock_time, CLOCK_HIGH - clock_volts))

    # edges 0.1 UI early put the centre at +0.1; inverted they are 0.4 UI late
    assert normal.centre_upper_ui == pytest.approx(0.1, abs=1e-4)
    assert normal.centre_lower_ui == pytest.approx(0.1, abs=1e-4)
    assert inverted.centre_upper_ui == pytest.approx(-0.4, abs=1e-4)
    assert inverted.centre_lower_ui == pytest.approx(-0.4, abs=1e-4)
    assert inverted.eye_upper_ui == pytest.approx(normal.eye_upper_ui, abs=1e-4)
    assert inverted.eye_upper_mv == pytest.approx(normal.eye_upper_mv, rel=1e-3)
    assert inverted.bit_errors == 0


# ------------------------------------------------------------------------------
# Duty error of the selector clock (DR-10)
# ------------------------------------------------------------------------------

def duty_width_ui(duty):
    """Even UIs last 2 * duty UI, so every other edge is displaced by 2 * duty - 1 UI."""
    return 1 - (2 * duty - 1)


def duty_for_width(width_ui):
    return (2 - width_ui) / 2


def duty_pattern(duty):
    data = prbs7(BITS)
    coded = precode(data)
    levels = level_volts(0.20, 0.30)[duo_levels(coded)]
    index = np.arange(BITS + 1)
    boundaries = START + (index + (index % 2) * (2 * duty - 1)) * UI
    time, volts = ramped(levels, boundaries, 1e-12)
    return time, volts, coded, data


def test_duty_geometry():
    assert duty_width_ui(0.515) == pytest.approx(0.97)
    # The review's 0.94 UI needs alternate edges displaced by 0.06 UI, which is
    # a 53 % clock.  It counted the whole difference between the long and the
    # short UI as the loss, where only the displacement of alternate edges is.
    assert duty_for_width(0.94) == pytest.approx(0.53)


@pytest.mark.parametrize("duty", [0.515, 0.53])
def test_duty_error_width(duty):
    time, volts, coded, data = duty_pattern(duty)
    result = measure(time, volts, coded, data, clock(0.0))

    assert result.eye_upper_ui == pytest.approx(duty_width_ui(duty), abs=1e-3)
    assert result.eye_lower_ui == pytest.approx(duty_width_ui(duty), abs=1e-3)
    assert result.centre_upper_ui == pytest.approx(duty - 0.5, abs=1e-3)
    assert result.eye_upper_mv == pytest.approx(300.0, rel=1e-6)
    assert result.eye_lower_mv == pytest.approx(200.0, rel=1e-6)
    assert result.bit_errors == 0


def test_centre_past_half_ui_is_wrapped():
    # edges 0.49 UI early put the open span at +0.02 to +0.99 UI of each edge
    time, volts, coded, data = duty_pattern(0.515)
    result = measure(time, volts, coded, data, clock(-0.49), t_ref=T_REF - 0.3 * UI)
    assert result.eye_upper_ui == pytest.approx(0.97, abs=1e-3)
    assert result.centre_upper_ui == pytest.approx(-0.495, abs=1e-3)
    assert result.bit_errors == 0


# ------------------------------------------------------------------------------
# Decoding and errors
# ------------------------------------------------------------------------------

def test_one_flipped_bit_is_one_error():
    time, volts, coded, data = ideal_pattern(0.20, 0.30)
    expected = data.copy()
    expected[77] ^= 1
    result = measure(time, volts, coded, expected, clock(0.0))
    assert result.bit_errors == 1
    assert list(result.error_bits) == [77]


@pytest.mark.parametrize("latency", [LATENCY - 1, LATENCY + 1])
def test_latency_off_by_one_errs(latency):
    time, volts, coded, data = ideal_pattern(0.20, 0.30)
    result = measure(time, volts, coded, data, clock(0.0), latency_ui=latency)
    assert result.bit_errors > 10
    assert result.eye_upper_mv < 0
    assert result.eye_lower_mv < 0
    assert result.eye_upper_ui == 0.0


def test_dropped_precoder_carry_errs_at_word_starts():
    data = prbs7(BITS)
    coded = precode(data, word_bits=32)
    levels = level_volts(0.20, 0.30)[duo_levels(coded)]
    time, volts = ramped(levels, START + np.arange(BITS + 1) * UI, RAMP_UI * UI)
    result = measure(time, volts, coded, data, clock(0.0))

    window = np.arange(*WINDOW)
    expected = window[(window % 32 == 0) & (coded[window - 1] == 1)]
    assert expected.size > 0
    assert list(result.error_bits) == list(expected)


def test_polarity_is_applied():
    time, volts, coded, data = ideal_pattern(0.20, 0.30)
    flipped = measure(time, -volts, coded, data, clock(0.0), polarity=-1)
    assert flipped.eye_upper_mv == pytest.approx(150.0, rel=1e-6)
    assert flipped.eye_lower_mv == pytest.approx(100.0, rel=1e-6)
    assert flipped.bit_errors == 0

    wrong = measure(time, -volts, coded, data, clock(0.0), polarity=1)
    assert wrong.eye_upper_mv < 0
    assert wrong.eye_lower_mv < 0


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_truncated_waveform_fails():
    time, volts, coded, data = ideal_pattern(0.20, 0.30)
    end = START + (WINDOW[1] - 2) * UI
    keep = time < end
    with pytest.raises(MeasureError, match="truncated.*ends at.*missing at the end"):
        measure(time[keep], volts[keep], coded, data, clock(0.0))

    keep = time > START + WINDOW[0] * UI
    with pytest.raises(MeasureError, match="truncated.*starts at"):
        measure(time[keep], volts[keep], coded, data, clock(0.0))


def test_truncated_clock_fails():
    time, volts, coded, data = ideal_pattern(0.20, 0.30)
    clock_time, clock_volts = clock(0.0)
    keep = clock_time < START + 100 * UI
    with pytest.raises(MeasureError, match="clock is truncated"):
        measure(time, volts, coded, data, (clock_time[keep], clock_volts[keep]))


@pytest.mark.parametrize("case", ["half rate", "missing edge", "extra edge", "backwards"])
def test_bad_clock_fails(case):
    time, volts, coded, data = ideal_pattern(0.20, 0.30)
    if case == "half rate":
        clock_wave = clock(0.0, period=2 * UI)
    elif case == "missing edge":
        clock_wave = clock(0.0, drop=60)
    elif case == "extra edge":
        clock_time, clock_volts = clock(0.0)
        glitch = np.abs(clock_time - (START + 70.25 * UI)) < 5e-12
        clock_volts = np.where(glitch, CLOCK_HIGH, clock_volts)
        clock_wave = (clock_time, clock_volts)
    else:
        clock_time, clock_volts = clock(0.0)
        clock_time = clock_time.copy()
        clock_time[[500, 501]] = clock_time[[501, 500]]
        clock_wave = (clock_time, clock_volts)
    with pytest.raises(MeasureError, match="clock"):
        measure(time, volts, coded, data, clock_wave)


def test_reference_on_an_edge_fails():
    time, volts, coded, data = ideal_pattern(0.20, 0.30)
    with pytest.raises(MeasureError, match="ambiguous"):
        measure(time, volts, coded, data, clock(0.0), t_ref=T_REF + 0.5 * UI)


def test_nan_sample_fails():
    time, volts, coded, data = ideal_pattern(0.20, 0.30)
    volts = volts.copy()
    volts[len(volts) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure(time, volts, coded, data, clock(0.0))


@pytest.mark.parametrize("case", ["short data", "short both", "not binary", "nan bit"])
def test_bad_bits_fail(case):
    time, volts, coded, data = ideal_pattern(0.20, 0.30)
    if case == "short data":
        data = data[:-1]
    elif case == "short both":
        coded, data = coded[:WINDOW[1] - 1], data[:WINDOW[1] - 1]
    elif case == "not binary":
        data = data.copy()
        data[20] = 2
    else:
        data = data.astype(float)
        data[20] = np.nan
    with pytest.raises(MeasureError):
        measure(time, volts, coded, data, clock(0.0))


@pytest.mark.parametrize("changes", [dict(polarity=0), dict(polarity=2), dict(latency_ui=3.5),
                                     dict(window=(0, 127)), dict(ui=-UI)])
def test_bad_arguments_fail(changes):
    time, volts, coded, data = ideal_pattern(0.20, 0.30)
    with pytest.raises(MeasureError):
        measure(time, volts, coded, data, clock(0.0), **changes)


# ------------------------------------------------------------------------------
# ngspice output files
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ngspice_outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("formats")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    run = subprocess.run([ngspice, "-b", str(CASES / "measure_formats.cir")], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_formats_agree(ngspice_outputs):
    tables = [read_wrdata(ngspice_outputs / "single.txt"),
              read_wrdata(ngspice_outputs / "pairs.txt"),
              read_raw(ngspice_outputs / "binary.raw"),
              read_raw(ngspice_outputs / "ascii.raw", plot="Transient Analysis")]
    reference = tables[2]
    for table in tables:
        assert table.names == ["time", "v(a)", "v(b)"]
        assert np.allclose(table["time"], reference["time"], rtol=1e-7, atol=0)
        assert np.allclose(table["V(B)"], reference["v(b)"], rtol=1e-7, atol=1e-12)

    time = reference["time"]
    assert np.interp(150e-12, time, reference["v(a)"]) == pytest.approx(1.0, abs=1e-9)
    assert np.interp(150e-12, time, reference["v(b)"]) == pytest.approx(0.5, abs=1e-9)

    plain = read_wrdata(ngspice_outputs / "plain.txt")
    assert plain.names == ["column0", "column1", "column2", "column3"]


def test_missing_file_fails(tmp_path):
    for reader in (read_wrdata, read_raw):
        with pytest.raises(MeasureError, match="no such file"):
            reader(tmp_path / "absent.txt")


def test_missing_vector_fails(ngspice_outputs):
    with pytest.raises(MeasureError, match="no vector 'v\\(c\\)'"):
        read_wrdata(ngspice_outputs / "single.txt")["v(c)"]


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:1], "header but no data"),
    (lambda lines: [], "empty file"),
    (lambda lines: lines[:40] + [" 4.0e-11 1.0e+00 x.5e-01"] + lines[41:], "line 41: not a number"),
    (lambda lines: lines[:40] + [" 4.0e-11 1.0e+00"] + lines[41:], "line 41: 2 fields"),
    (lambda lines: lines[:40] + [" 4.0e-11 nan 0.0"] + lines[41:], "not finite"),
])
def test_damaged_table_fails(ngspice_outputs, tmp_path, damage, message):
    lines = (ngspice_outputs / "single.txt").read_text().splitlines()
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


@pytest.mark.parametrize("name, cut, message", [("binary.raw", 1000, "cut short"),
                                                ("ascii.raw", 1000, "cut short"),
                                                ("binary.raw", 0, "empty file")])
def test_damaged_raw_fails(ngspice_outputs, tmp_path, name, cut, message):
    blob = (ngspice_outputs / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(blob[:-cut] if cut else b"")
    with pytest.raises(MeasureError, match=message):
        read_raw(path)
