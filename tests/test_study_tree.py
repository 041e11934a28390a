"""`make study` refuses a tree whose tracked files differ from the commit its reports name."""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "notes.txt").write_text("first\n")
    for args in (["init", "-q"], ["add", "Makefile", "notes.txt"],
                 ["-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q",
                  "-m", "first"]):
        subprocess.run(["git", *args], cwd=tmp_path, check=True)
    return tmp_path


def check(folder):
    # PYTHON=true leaves the cell list empty, so the Makefile needs no package here
    return subprocess.run(["make", "--no-print-directory", "study-tree", "PYTHON=true"],
                          cwd=folder, capture_output=True, text=True)


def test_a_clean_tree_is_accepted(tmp_path):
    run = check(tree(tmp_path))
    assert run.returncode == 0, run.stderr


def test_a_changed_tracked_file_is_refused(tmp_path):
    folder = tree(tmp_path)
    (folder / "notes.txt").write_text("second\n")
    run = check(folder)
    assert run.returncode != 0
    assert "uncommitted changes to tracked files" in run.stderr and "-dirty" in run.stderr


def test_an_untracked_file_is_no_change(tmp_path):
    folder = tree(tmp_path)
    (folder / "scratch.txt").write_text("x\n")
    assert check(folder).returncode == 0


def test_a_folder_outside_git_is_refused(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    run = check(tmp_path)
    assert run.returncode != 0 and "no git commit" in run.stderr
