# Entry point shared by the benches' post scripts

import os
import sys


def main(run, errors, name, argv=None):
    """Run run(folder) on the bench's run folder: the first argument, else $SIGNOFF_DIR, else
    the working folder. Return 0, or 1 after printing any of errors to stderr."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        run(folder)
    except errors as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    return 0
