# ------------------------------------------------------------------------------
# test_machine_paths.py    No committed file names a path of this machine
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# An absolute path under one of these folders belongs to the machine that
# made a run, not to the project. Paths through $PDK_ROOT or $FLOW_HOME and
# paths relative to the tree do not match.
MACHINE = re.compile(r"(?<![\w.$}~:/-])/(work|tmp|root|home|opt|usr|mnt|var|srv|scratch)(?=/|\b)")

# file, line pattern, reason; each folder name is bracketed so that this
# file does not match itself
ALLOWED = [
    (None, r"^#!/(?:usr)/bin/env \w+$", "the first line of a script names its interpreter"),
    ("flow/cotbin.sdc", r"^source /(?:opt)/signoff/sdc\.tcl$", "signoff documents its SDC helper at this path"),
]


def tracked():
    try:
        names = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise AssertionError(f"git cannot list the tracked files ({error})") from None
    return [name for name in names.decode().split("\0") if name]


def machine_paths(name, text):
    """(line number, line) of every line that holds a machine path and no allowed use."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not MACHINE.search(line):
            continue
        if any((file is None and number == 1 or file == name) and re.search(pattern, line.strip())
               for file, pattern, _ in ALLOWED):
            continue
        found.append((number, line.strip()))
    return found


def test_no_tracked_file_holds_a_machine_path():
    names = tracked()
    assert len(names) > 100
    found = []
    for name in names:
        data = (ROOT / name).read_bytes()
        if b"\0" in data:
            continue
        found += [f"{name}:{number}: {line[:120]}" for number, line in machine_paths(name, data.decode(errors="replace"))]
    assert not found, "machine paths in tracked files:\n" + "\n".join(found)


# ------------------------------------------------------------------------------
# Known answers of the pattern
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["run in `/" + "work/runs/ci20/main/build/signoff/cotbin`",
                                  "--out /" + "tmp/scratch", "HOME=/" + "root", "see /" + "home/user/notes",
                                  "library /" + "opt/pdk/sky130A/libs.ref", "(/" + "usr/lib/x)"])
def test_machine_paths_are_found(line):
    assert machine_paths("doc/notes/some.rst", line) == [(1, line)]


@pytest.mark.parametrize("line", ["$PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice",
                                  "${FLOW_HOME}/platforms/sky130hd", "build/tmp/run.log", "tests/cases/root/x",
                                  "https://example.com/opt/x", "../shared/lock", "~/work/x", "a /workbench b"])
def test_other_paths_pass(line):
    assert machine_paths("doc/notes/some.rst", line) == []


def test_allowed_uses_are_narrow():
    shebang = "#!/" + "usr/bin/env bash"
    helper = "source /" + "opt/signoff/sdc.tcl"
    assert machine_paths(".ci/run", shebang) == []
    assert machine_paths(".ci/run", "echo\n" + shebang) == [(2, shebang)]
    assert machine_paths("flow/cotbin.sdc", helper) == []
    assert machine_paths("flow/other.sdc", helper) == [(1, helper)]
