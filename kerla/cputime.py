# Analysis time of a deck bench

import os
import re
import sys
from pathlib import Path

TOTAL = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def analysis_seconds(text):
    """The last analysis time that ngspice's 'rusage time' printed in a run log."""
    found = TOTAL.findall(text)
    if not found:
        raise RuntimeError("the run log holds no 'Total analysis time' line; the deck must end its control block with 'rusage time'")
    return float(found[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        seconds = analysis_seconds((folder / "run.log").read_text(errors="replace"))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
