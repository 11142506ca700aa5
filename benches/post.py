"""Runs a post script's figures on the bench's run folder and prints them as name = value."""

import os
import sys
from pathlib import Path


def report(bench, figures, form=".4g"):
    """Prints figures(SIGNOFF_DIR) and returns 0, or names the error on stderr and returns 1."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(folder)
    except ValueError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:{form}}")
    return 0
