# ------------------------------------------------------------------------------
# words.py    Lane data words from the RTL in Icarus
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_DIR = ROOT / "rtl"

# ------------------------------------------------------------------------------
# Seeds and start-up
# ------------------------------------------------------------------------------

# Bit k of a seed is PRBS bit d[k], so a seed is the first seven bits sent.
# The aggressor seeds start the same PRBS7 sequence 42 and 85 bits later than
# the victim, about a third of the period apart.
SEED_VICTIM          = 0x01
SEED_AGGRESSOR_LEFT  = 0x2B
SEED_AGGRESSOR_RIGHT = 0x37
SEEDS                = (SEED_VICTIM, SEED_AGGRESSOR_LEFT, SEED_AGGRESSOR_RIGHT)

RESET_CONVENTION     = "synchronous, active high"
FIRST_WORD_CYCLE     = 4
IDLE_WORD            = 0x0000
START_CARRY          = 0
WORD_PERIOD_NS       = 4.0
WORD_BITS            = 16

RTL_SOURCES          = ("prbs_gen.sv", "precoder.sv", "ser32to16.sv", "lane_source.sv")
RUN_TIMEOUT_S        = 300

LINE = re.compile(
    r"cycle (\d+) strobe ([01]) word ([0-9a-f]{4}) data ([0-9a-f]{8}) coded ([0-9a-f]{8})")
PASS_LINE = "lane_source_tb: PASS"


class WordsError(RuntimeError):
    pass


@dataclass(frozen=True)
class StartUp:
    reset: str
    seed: int
    first_word_cycle: int
    idle_word: int
    carry: int


@dataclass(frozen=True)
class LaneWords:
    seed: int
    words: list
    data_bits: list
    coded_bits: list
    startup: StartUp


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def run_icarus(top, sources, work_dir, plusargs=(), parameters=None):
    """Compile and run one testbench, and return its standard output lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise WordsError(f"{tool} is not installed")

    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / f"{top}.vvp"

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
        + [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
        + [str(Path(source).resolve()) for source in sources],
        capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    if compiled.returncode != 0 or compiled.stdout or compiled.stderr:
        raise WordsError(f"iverilog failed on {top} (exit {compiled.returncode}):\n"
                         f"{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(
        ["vvp", "-n", str(image)] + list(plusargs),
        capture_output=True, text=True, timeout=RUN_TIMEOUT_S, cwd=work_dir)
    if ran.returncode != 0 or ran.stderr:
        raise WordsError(f"vvp failed on {top} (exit {ran.returncode}):\n"
                         f"{ran.stdout}{ran.stderr}")
    return ran.stdout.splitlines()


def word_bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# ------------------------------------------------------------------------------
# Lane words
# ------------------------------------------------------------------------------

def lane_words(seed, word_count, work_dir, rtl_dir=None):
    """Run lane_source from reset and return its first word_count valid words."""
    if not isinstance(seed, int) or not 1 <= seed <= 127:
        raise ValueError(f"seed must be 1 to 127, got {seed!r}")
    if not isinstance(word_count, int) or word_count < 1:
        raise ValueError(f"word_count must be a positive integer, got {word_count!r}")

    rtl_dir = Path(rtl_dir) if rtl_dir is not None else RTL_DIR
    sources = [rtl_dir / name for name in RTL_SOURCES]
    sources.append(rtl_dir / "bench" / "lane_source_tb.sv")
    for source in sources:
        if not source.is_file():
            raise WordsError(f"missing source {source}")

    cycles = FIRST_WORD_CYCLE + word_count
    lines = run_icarus("lane_source_tb", sources, work_dir,
                       [f"+seed={seed}", f"+cycles={cycles}"])

    # parse every line
    if not lines or lines[-1] != PASS_LINE:
        raise WordsError("lane_source_tb did not end with its pass line:\n" + "\n".join(lines))
    rows = []
    for text in lines[:-1]:
        match = LINE.fullmatch(text)
        if match is None:
            raise WordsError(f"unparsed line from lane_source_tb: {text!r}")
        rows.append(tuple(int(field, 16) if index > 1 else int(field)
                          for index, field in enumerate(match.groups())))
    if [row[0] for row in rows] != list(range(cycles)):
        raise WordsError(f"lane_source_tb printed {len(rows)} cycles out of order, "
                         f"expected 0 to {cycles - 1}")

    # start-up state
    for cycle, strobe, word, data, coded in rows:
        if strobe != cycle % 2:
            raise WordsError(f"word strobe is {strobe} at cycle {cycle}")
        if cycle < FIRST_WORD_CYCLE and word != IDLE_WORD:
            raise WordsError(f"word {word:04x} at cycle {cycle}, before the first valid word")
        if cycle < 2 and coded != 0:
            raise WordsError(f"precoder holds {coded:08x} at cycle {cycle}, before its first word")
    for cycle in range(1, cycles, 2):
        if rows[cycle][3:] != rows[cycle - 1][3:]:
            raise WordsError(f"data or coded word changed between cycles {cycle - 1} and {cycle}")

    # 32-bit words in the order they were made
    long_count = (word_count + 1) // 2
    data_words = [rows[2 * k][3] for k in range(long_count)]
    coded_words = [rows[2 * k + 2][4] for k in range(long_count)]

    bit_count = WORD_BITS * word_count
    data_bits = [bit for value in data_words for bit in word_bits(value, 32)][:bit_count]
    coded_bits = [bit for value in coded_words for bit in word_bits(value, 32)][:bit_count]
    words = [row[2] for row in rows[FIRST_WORD_CYCLE:]]

    startup = StartUp(reset=RESET_CONVENTION, seed=seed, first_word_cycle=FIRST_WORD_CYCLE,
                      idle_word=IDLE_WORD, carry=START_CARRY)
    return LaneWords(seed=seed, words=words, data_bits=data_bits, coded_bits=coded_bits,
                     startup=startup)
