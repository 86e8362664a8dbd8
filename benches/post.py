"""What every bench's post-processing shares: its error and its command line."""

import os
import sys


class PostError(ValueError):
    """A run folder whose figures can't be read or decided."""


def report(script, figures, argv=None):
    """Print figures(folder) as 'name = value' lines, the folder given in argv or by SIGNOFF_DIR.

    Returns the exit status: 0 when the figures were printed, 1 when they could not be read or decided, and 2 when
    no folder was given.
    """
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except PostError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
