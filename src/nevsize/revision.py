# -----------------------------------------------------------------------------
# revision.py  source revision named in generated reports
# -----------------------------------------------------------------------------
import subprocess
from pathlib import Path


def revision(folder: str | Path = ".") -> str:
    """The commit of the checkout that a report was made from, and whether it had changes."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True, timeout=30)

    try:
        head = git("rev-parse", "--short=12", "HEAD")
        changes = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.TimeoutExpired):
        return "an unknown revision (git did not run)"
    if head.returncode != 0 or changes.returncode != 0:
        return "an unknown revision (not a git checkout)"
    commit = head.stdout.strip()
    return f"commit {commit} with uncommitted changes" if changes.stdout.strip() else f"commit {commit}"
