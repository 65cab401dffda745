# ------------------------------------------------------------------------------
# test_netlists.py    Equal m and mult on every cell instance
# ------------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

TESTS    = Path(__file__).resolve().parent
ROOT     = TESTS.parent
CIRCUITS = ROOT / "circuits"
CASES    = TESTS / "cases"
CONFIG   = ROOT / "signoff" / "cotbin.toml"

# Element kinds that ngspice gives an instance m. Any other kind in a cell stops
# the check, so that a new kind is looked at rather than passed over.
KINDS = set("cdjlmqrx")
NAME  = re.compile(r"[a-z_]\w*$")


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def statements(text):
    """Lines joined across continuations, comments removed, with the number of their first line."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)[$;].*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation with no line before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return [tuple(item) for item in joined]


def words(statement, number):
    """Whitespace-separated words with braces kept whole and name = value joined."""
    found, word, depth = [], "", 0
    for character in statement:
        depth += {"{": 1, "}": -1}.get(character, 0)
        if depth < 0:
            raise ValueError(f"line {number}: closing brace with none open")
        if character.isspace() and depth == 0:
            if word:
                found.append(word)
            word = ""
        else:
            word += character
    if depth:
        raise ValueError(f"line {number}: brace left open")
    if word:
        found.append(word)

    merged = []
    for word in found:
        if merged and (word.startswith("=") or merged[-1].endswith("=")):
            merged[-1] += word
        else:
            merged.append(word)
    return merged


def value(text):
    """A parameter value in a form that compares equal however it is written."""
    text = re.sub(r"\s+", "", text.lower())
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return float(text)
    except ValueError:
        return text


def instances(text):
    """Every element as (line, name, target, parameters), and the subcircuits the text defines."""
    found, cells = [], set()
    for number, statement in statements(text):
        parts = words(statement, number)
        head = parts[0].lower()
        if head.startswith("."):
            if head == ".subckt" and len(parts) > 1:
                cells.add(parts[1].lower())
            continue
        if not NAME.match(head) or head[0] not in KINDS:
            raise ValueError(f"line {number}: {parts[0]} is no element kind that this check reads")

        positional, parameters = [], {}
        for part in parts[1:]:
            key, equals, setting = part.partition("=")
            if not equals:
                if parameters:
                    raise ValueError(f"line {number}: {part} follows the parameters of {parts[0]}")
                positional.append(part.lower())
                continue
            key = key.lower()
            if not NAME.match(key) or not setting or re.search(r"=", re.sub(r"\{.*\}", "", setting)):
                raise ValueError(f"line {number}: {part} is no parameter")
            if key in parameters:
                raise ValueError(f"line {number}: {key} is given twice on {parts[0]}")
            parameters[key] = setting
        if not positional:
            raise ValueError(f"line {number}: {parts[0]} has no nodes")
        found.append((number, parts[0], positional[-1], parameters))
    return found, cells


def mult_misses(text, cells=()):
    """Each instance whose m and mult differ, or that puts m on a cell of the project, with why."""
    found, defined = instances(text)
    cells = set(cells) | defined
    misses = {}
    for number, name, target, parameters in found:
        m, mult = parameters.get("m"), parameters.get("mult")
        if name[0] in "xX" and target in cells and (m or mult):
            misses[name] = "m on a cell of the project"
        elif m and not mult:
            misses[name] = "m without mult"
        elif mult and not m:
            misses[name] = "mult without m"
        elif m and value(m) != value(mult):
            misses[name] = f"m={m} but mult={mult}"
    return misses


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def test_every_cell_passes_mult_with_m():
    files = sorted(CIRCUITS.rglob("*.spice"))
    assert files, "no netlist under circuits"
    assert any(path.parent.name == "levels" for path in files), "no netlist under circuits/levels"
    library = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    assert {f"{cell}.spice" for cell in library} <= {path.name for path in files}

    cells = set()
    for path in files:
        cells |= instances(path.read_text())[1]
    misses = {f"{path.relative_to(ROOT)}: {name}": reason
              for path in files for name, reason in mult_misses(path.read_text(), cells).items()}
    assert not misses, "\n".join(f"{where}: {reason}" for where, reason in misses.items())


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_case_netlist_flags_exactly_the_bad_instances():
    misses = mult_misses((CASES / "mult_pairs.spice").read_text())
    assert misses == {"XLONE": "m without mult", "XSPLIT": "m=4 but mult=2", "XORPHAN": "mult without m"}


@pytest.mark.parametrize("line, miss", [
    ("x1 d g s b nfet w=1 m=2 mult=4", "m=2 but mult=4"),
    ("x1 d g s b nfet w=1 mult=4 m=2", "m=2 but mult=4"),
    ("X1 d g s b nfet w=1 M = 4 MULT = 4", None),
    ("x1 d g s b nfet w=1 m=4 mult=4.0", None),
    ("x1 d g s b nfet w=1 m={ size } mult={size}", None),
    ("x1 d g s b nfet w=1 m={2*size} mult={size}", "m={2*size} but mult={size}"),
    ("r1 a b 1k m=3", "m without mult"),
])
def test_single_lines(line, miss):
    assert mult_misses(line + "\n") == ({line.split()[0]: miss} if miss else {})


def test_m_on_a_cell_of_the_project_is_flagged():
    text = ".subckt unit a b\nr1 a b 1k\n.ends unit\nxone a b unit m=2 mult=2\nxtwo a b unit\n"
    assert mult_misses(text) == {"xone": "m on a cell of the project"}
    assert mult_misses("xone a b unit m=2\n", cells={"unit"}) == {"xone": "m on a cell of the project"}


def test_garbled_file_is_refused():
    with pytest.raises(ValueError, match="no parameter"):
        mult_misses((CASES / "mult_garbled.spice").read_text())


@pytest.mark.parametrize("text, reason", [
    ("+ m=4 mult=4\n", "continuation"),
    ("x1 d g s b nfet m={2*size mult=2\n", "brace left open"),
    ("x1 d g s b nfet m=2} mult=2\n", "closing brace"),
    ("x1 d g s b nfet m=2 m=2 mult=2\n", "twice"),
    ("x1 d g s b nfet w=1 =2 mult=2\n", "no parameter"),
    ("x1 d g s b nfet m=2 mult=2 extra\n", "follows the parameters"),
    ("x1 m=2 mult=2\n", "no nodes"),
    ("v1 a 0 1 m=2\n", "no element kind"),
    ("4x d g s b nfet m=2\n", "no element kind"),
])
def test_garbled_lines_are_refused(text, reason):
    with pytest.raises(ValueError, match=reason):
        mult_misses(text)
