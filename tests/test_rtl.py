# ------------------------------------------------------------------------------
# test_rtl.py    PRBS7, precoder and 32:16 stage in Icarus and Yosys
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from functools import partial
from pathlib import Path

import pytest

from stimulus import words
from tests.rtl_checks import bench_lines, check_mutation, copy_rtl, edit, flop_count, synthesise

RTL   = words.RTL_DIR
PATCH = words.ROOT / "tests" / "cases" / "precoder_drops_carry.patch"

PERIOD = 127

# flip-flops expected after synthesis
FLOPS = {
    "prbs_gen":    7 + 32,
    "precoder":    32,
    "ser32to16":   16 + 16,
    "lane_source": 7 + 32 + 32 + 16 + 16 + 1,
}


# ------------------------------------------------------------------------------
# Reference models
# ------------------------------------------------------------------------------

def reference_prbs(seed, count):
    bits = [(seed >> k) & 1 for k in range(7)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def register_prbs7(count):
    # Fibonacci register of x^7 + x^6 + 1 from all ones. It is written apart
    # from reference_prbs so that the two conventions check each other.
    register = 0x7F
    bits = []
    for _ in range(count):
        new = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | new) & 0x7F
        bits.append(new)
    return bits


def precoder_errors(data, coded, carry):
    previous = [carry] + coded[:-1]
    return [n for n in range(len(data)) if coded[n] != data[n] ^ previous[n]]


def duobinary_errors(data, coded, carry):
    previous = [carry] + coded[:-1]
    levels = [b + a for b, a in zip(coded, previous)]
    decoded = [1 if level == 1 else 0 for level in levels]
    return [n for n in range(len(data)) if decoded[n] != data[n]]


def wire_bits(half_words):
    return [bit for word in half_words for bit in words.word_bits(word, 16)]


# ------------------------------------------------------------------------------
# Checks, shared with the mutation tests
# ------------------------------------------------------------------------------

def rtl_sources(rtl_dir):
    return [Path(rtl_dir) / name for name in words.RTL_SOURCES]


def check_prbs(rtl_dir, work, seed):
    result = words.lane_words(seed, 18, work, rtl_dir=rtl_dir)
    data = result.data_bits

    assert len(data) == 18 * 16
    assert data[:7] == [(seed >> k) & 1 for k in range(7)]
    assert data == reference_prbs(seed, len(data))

    standard = register_prbs7(2 * PERIOD)
    starts = [s for s in range(PERIOD) if standard[s:s + 40] == data[:40]]
    assert len(starts) == 1, "sequence is not a shift of the x^7 + x^6 + 1 register"

    assert all(data[n + PERIOD] == data[n] for n in range(len(data) - PERIOD))
    assert sum(data[:PERIOD]) == 64


def check_precoder(rtl_dir, work, seed):
    result = words.lane_words(seed, 16, work, rtl_dir=rtl_dir)
    data, coded = result.data_bits, result.coded_bits

    assert precoder_errors(data, coded, result.startup.carry) == []

    # the boundaries must have carried a one for the check to mean anything
    boundaries = range(32, len(data), 32)
    assert any(coded[n - 1] == 1 for n in boundaries)
    assert any(coded[n - 1] == 0 for n in boundaries)

    assert wire_bits(result.words) == coded


def check_serializer(rtl_dir, work):
    sources = [Path(rtl_dir) / "ser32to16.sv", Path(rtl_dir) / "bench" / "ser32to16_tb.sv"]
    lines = words.run_icarus("ser32to16_tb", sources, work)

    halves = []
    for index, text in enumerate(bench_lines(lines, "ser32to16_tb")):
        match = re.fullmatch(r"word (\d+) half ([0-9a-f]{4}) ([0-9a-f]{4})", text)
        assert match, f"unparsed line {text!r}"
        assert int(match.group(1)) == index
        halves += [int(match.group(2), 16), int(match.group(3), 16)]

    # word j carries bit j alone and starts at wire bit 32 j
    stream = wire_bits(halves)
    assert len(stream) == 32 * 32
    ones = [n for n, bit in enumerate(stream) if bit]
    assert ones == [32 * j + j for j in range(32)]
    for j in (0, 15, 16, 31):
        assert stream[32 * j + j] == 1


def check_reset(rtl_dir, work):
    sources = rtl_sources(rtl_dir) + [Path(rtl_dir) / "bench" / "reset_tb.sv"]
    lines = words.run_icarus("reset_tb", sources, work)
    assert lines == ["reset_unknown_outputs = 0", "reset_tb: PASS"]


def check_synthesis(rtl_dir, work, top):
    _, cells = synthesise(rtl_sources(rtl_dir), work, top, slang_clean=False,
                          total_required=False)
    assert flop_count(cells) == FLOPS[top]


# ------------------------------------------------------------------------------
# Tests on the tree
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed", words.SEEDS)
def test_prbs_known_answer(tmp_path, seed):
    check_prbs(RTL, tmp_path, seed)


def test_aggressor_seeds_are_shifts_of_victim():
    victim = reference_prbs(words.SEED_VICTIM, 3 * PERIOD)
    left = reference_prbs(words.SEED_AGGRESSOR_LEFT, PERIOD)
    right = reference_prbs(words.SEED_AGGRESSOR_RIGHT, PERIOD)
    assert left == victim[42:42 + PERIOD]
    assert right == victim[85:85 + PERIOD]


@pytest.mark.parametrize("seed", words.SEEDS)
def test_precoder_known_answer(tmp_path, seed):
    check_precoder(RTL, tmp_path, seed)


def test_serializer_order(tmp_path):
    check_serializer(RTL, tmp_path)


def test_reset_known_outputs(tmp_path):
    check_reset(RTL, tmp_path)


@pytest.mark.parametrize("top", sorted(FLOPS))
def test_synthesis(tmp_path, top):
    check_synthesis(RTL, tmp_path, top)


def test_startup_convention(tmp_path):
    result = words.lane_words(words.SEED_VICTIM, 3, tmp_path)
    assert result.startup == words.StartUp(reset="synchronous, active high",
                                           seed=words.SEED_VICTIM, first_word_cycle=4,
                                           idle_word=0, carry=0)
    assert len(result.words) == 3
    assert len(result.data_bits) == len(result.coded_bits) == 48


def test_words_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(words.WordsError, match="not installed"):
        words.lane_words(words.SEED_VICTIM, 2, tmp_path)


def test_words_fails_on_unparsed_line(tmp_path):
    copy = copy_rtl(tmp_path)
    old = '        $display("lane_source_tb: PASS");'
    edit(copy / "bench" / "lane_source_tb.sv", old, '        $display("extra line");\n' + old)
    with pytest.raises(words.WordsError, match="unparsed line"):
        words.lane_words(words.SEED_VICTIM, 2, tmp_path / "run", rtl_dir=copy)


def test_words_fails_on_compile_error(tmp_path):
    copy = copy_rtl(tmp_path)
    (copy / "precoder.sv").write_text("module precoder (;\n")
    with pytest.raises(words.WordsError, match="iverilog failed"):
        words.lane_words(words.SEED_VICTIM, 2, tmp_path / "run", rtl_dir=copy)


# ------------------------------------------------------------------------------
# Planted carry bug
# ------------------------------------------------------------------------------


def test_planted_carry_bug(tmp_path):
    assert "deliberate" in "".join(PATCH.read_text().splitlines(True)[:6]).lower()
    if shutil.which("patch") is None:
        raise AssertionError("patch is not installed")

    copy = copy_rtl(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(PATCH)],
                   check=True, timeout=60)
    assert (copy / "precoder.sv").read_text() != (RTL / "precoder.sv").read_text()

    patched = words.lane_words(words.SEED_VICTIM, 40, tmp_path / "patched", rtl_dir=copy)
    data, coded = patched.data_bits, patched.coded_bits
    errors = duobinary_errors(data, coded, patched.startup.carry)
    assert errors
    assert all(n % 32 == 0 for n in errors)
    assert errors == [n for n in range(32, len(data), 32) if coded[n - 1] == 1]

    clean = words.lane_words(words.SEED_VICTIM, 40, tmp_path / "clean")
    assert clean.data_bits == data
    assert duobinary_errors(clean.data_bits, clean.coded_bits, clean.startup.carry) == []


# ------------------------------------------------------------------------------
# Mutations each check must catch
# ------------------------------------------------------------------------------

MUTATIONS = {
    "prbs_tap_moved": (
        "prbs_gen.sv",
        "run[i] = run[i - 6] ^ run[i - 7];",
        "run[i] = run[i - 5] ^ run[i - 7];",
        "prbs"),
    "prbs_seed_reversed": (
        "prbs_gen.sv",
        "state <= seed;",
        "state <= {seed[0], seed[1], seed[2], seed[3], seed[4], seed[5], seed[6]};",
        "prbs"),
    "precoder_two_back": (
        "precoder.sv",
        "        carry = carry_in;\n"
        "        for (int i = 0; i < 32; i++) begin\n"
        "            fold[i] = data[i] ^ carry;\n",
        "        logic older;\n"
        "        older = 1'b0;\n"
        "        carry = carry_in;\n"
        "        for (int i = 0; i < 32; i++) begin\n"
        "            fold[i] = data[i] ^ older;\n"
        "            older   = carry;\n",
        "precoder"),
    "serializer_upper_first": (
        "ser32to16.sv",
        "            word_out <= word_in[15:0];\n"
        "            upper    <= word_in[31:16];\n",
        "            word_out <= word_in[31:16];\n"
        "            upper    <= word_in[15:0];\n",
        "serializer"),
    "serializer_upper_repeated": (
        "ser32to16.sv",
        "            word_out <= upper;\n",
        "            word_out <= word_in[31:16];\n",
        "serializer"),
    "strobe_phase": (
        "lane_source.sv",
        "            word_strobe <= 1'b1;",
        "            word_strobe <= 1'b0;",
        "precoder"),
    "reset_missing": (
        "ser32to16.sv",
        "            upper    <= '0;\n",
        "",
        "reset"),
    "latch": (
        "precoder.sv",
        "    always_ff @(posedge clock) begin",
        "    always_latch begin",
        "synthesis"),
    "incomplete_fold": (
        "precoder.sv",
        "            fold[i] = data[i] ^ carry;",
        "            if (word_strobe) fold[i] = data[i] ^ carry;",
        "synthesis"),
}


def run_check(check, rtl_dir, work):
    if check == "prbs":
        for seed in words.SEEDS:
            check_prbs(rtl_dir, work, seed)
    elif check == "precoder":
        for seed in words.SEEDS:
            check_precoder(rtl_dir, work, seed)
    elif check == "serializer":
        check_serializer(rtl_dir, work)
    elif check == "reset":
        check_reset(rtl_dir, work)
    elif check == "synthesis":
        check_synthesis(rtl_dir, work, "precoder")
    else:
        raise ValueError(f"unknown check {check!r}")


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_mutation_is_caught(tmp_path, name):
    file_name, old, new, check = MUTATIONS[name]
    check_mutation(tmp_path, file_name, old, new, "lane_source", rtl_sources,
                   partial(run_check, check))
