"""The code a recorded run used, for the records' first lines.

A record names the commit whose code it ran on. A record is written after its runs and
committed after that, so the commit is the one checked out while it ran; files changed
since (outside docs/, which holds the records and plots themselves) are counted, since
the run then used code that no commit holds.
"""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


class ProvenanceError(Exception):
    pass


def _git(*args, root=ROOT):
    try:
        result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise ProvenanceError(f"git: {error}") from None
    if result.returncode != 0:
        raise ProvenanceError(f"git {' '.join(args)}: {result.stderr.strip() or 'failed'}")
    return result.stdout


def code_state(root=ROOT):
    """'the code of commit abc1234', with the count of changed tracked files outside docs/."""
    head = _git("rev-parse", "--short=7", "HEAD", root=root).strip()
    if not head:
        raise ProvenanceError("git rev-parse gave no commit")
    changed = [line for line in _git("status", "--porcelain", "--untracked-files=no", root=root).splitlines()
               if line[3:] and not line[3:].startswith("docs/")]
    text = f"the code of commit {head}"
    if changed:
        text += f" with {len(changed)} changed file{'s' if len(changed) > 1 else ''} not yet committed"
    return text
