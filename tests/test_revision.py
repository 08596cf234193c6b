# -----------------------------------------------------------------------------
# test_revision.py  source revision of generated reports
# -----------------------------------------------------------------------------
import subprocess

from nevsize.revision import revision


def git(folder, *arguments):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "nevsize", "GIT_AUTHOR_EMAIL": "nevsize@localhost",
                        "GIT_COMMITTER_NAME": "nevsize", "GIT_COMMITTER_EMAIL": "nevsize@localhost",
                        "HOME": str(folder), "PATH": "/usr/bin:/bin"})


def test_clean_and_changed_checkout(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.spice").write_text("* one\n")
    git(tmp_path, "add", "deck.spice")
    git(tmp_path, "commit", "-q", "-m", "one")
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    assert revision(tmp_path) == f"commit {head}"

    (tmp_path / "deck.spice").write_text("* two\n")
    assert revision(tmp_path) == f"commit {head} with uncommitted changes"


def test_folder_outside_git(tmp_path):
    assert revision(tmp_path) == "an unknown revision (not a git checkout)"
