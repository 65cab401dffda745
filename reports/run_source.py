# ------------------------------------------------------------------------------
# run_source.py    Commit and tree state of a sign-off run
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = "source.txt"


class SourceError(Exception):
    pass


def state(root=ROOT):
    """Commit checked out in root, and whether its tree is clean."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SourceError(f"git cannot name the commit of {root} ({error})") from None
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise SourceError(f"git names no commit of {root}: {commit!r}")
    return commit, not changes


def text(commit, clean):
    return f"commit = {commit}\ntree = {'clean' if clean else 'changed'}\n"


def read(folder):
    """Commit and tree state recorded in a run folder."""
    path = Path(folder) / NAME
    if not path.is_file():
        raise SourceError(f"{path} is missing; the run was not made by make signoff, which records its commit")
    found = re.fullmatch(r"commit = ([0-9a-f]{40})\ntree = (clean|changed)\n", path.read_text())
    if not found:
        raise SourceError(f"{path} does not hold a commit and a tree state")
    return found[1], found[2] == "clean"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python -m reports.run_source FILE", file=sys.stderr)
        return 2
    try:
        Path(arguments[0]).write_text(text(*state()))
    except SourceError as error:
        print(f"run_source: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
