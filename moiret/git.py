# ----------------------------------------------------------------------------
# git.py : git queries for generated records
# ----------------------------------------------------------------------------

import subprocess

from moiret import MeasureError


def git(root, *arguments):
    """Standard output of one git command in root."""
    done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"git {' '.join(arguments)} in {root} failed: {done.stderr.strip()}")
    return done.stdout
