# ------------------------------------------------------------------------------
# test_run_source.py    Commit record of a sign-off run
# ------------------------------------------------------------------------------

import subprocess

import pytest

from reports import run_source


def git(folder, *arguments):
    return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.com", *arguments],
                          cwd=folder, capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def repository(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "deck")
    return tmp_path


def test_clean_tree_names_its_commit(repository):
    assert run_source.state(repository) == (git(repository, "rev-parse", "HEAD"), True)


def test_changed_tree_is_named_so(repository):
    (repository / "deck.sp").write_text("* deck, changed\n")
    commit, clean = run_source.state(repository)
    assert commit == git(repository, "rev-parse", "HEAD")
    assert clean is False


def test_folder_outside_git_fails(tmp_path):
    with pytest.raises(run_source.SourceError, match="git cannot name the commit"):
        run_source.state(tmp_path)


def test_record_reads_back(tmp_path):
    (tmp_path / run_source.NAME).write_text(run_source.text("ab" * 20, False))
    assert run_source.read(tmp_path) == ("ab" * 20, False)
    (tmp_path / run_source.NAME).write_text(run_source.text("cd" * 20, True))
    assert run_source.read(tmp_path) == ("cd" * 20, True)


@pytest.mark.parametrize("text", ["", "commit = abc\ntree = clean\n", f"commit = {'ab' * 20}\n",
                                  f"commit = {'ab' * 20}\ntree = maybe\n"])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / run_source.NAME).write_text(text)
    with pytest.raises(run_source.SourceError):
        run_source.read(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(run_source.SourceError, match="is missing"):
        run_source.read(tmp_path)


def test_main_writes_the_record_of_this_tree(tmp_path):
    assert run_source.main([str(tmp_path / run_source.NAME)]) == 0
    commit, _ = run_source.read(tmp_path)
    assert commit == git(run_source.ROOT, "rev-parse", "HEAD")
