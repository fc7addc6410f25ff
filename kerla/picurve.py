# Interpolator curve of the model against the pi testbench

import json
import os
import sys
from pathlib import Path

import numpy as np

PERIOD_PS = 125.0
CODES = 64
ROOT = Path(__file__).resolve().parent.parent


def read_static(path):
    """Data phases in ps of the 64 codes from the pi testbench's pi_phase.txt."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: {error}") from None
    if "code" not in names or "data_ps" not in names or table.shape != (CODES, len(names)):
        raise RuntimeError(f"{path}: no {CODES} rows with code and data_ps columns")
    if not np.array_equal(table[:, names.index("code")], np.arange(CODES)):
        raise RuntimeError(f"{path}: codes are not 0 to {CODES - 1} in order")
    phase = table[:, names.index("data_ps")]
    if not np.all(np.isfinite(phase)):
        raise RuntimeError(f"{path}: non-finite phase")
    return phase


def read_model(path):
    """The model's 64 sampling phases in ps from a characterisation file."""
    try:
        phase = np.asarray(json.loads(Path(path).read_text())["blocks"]["pi_phase_ps"], dtype=float)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuntimeError(f"{path}: {error}") from None
    if phase.shape != (CODES,) or not np.all(np.isfinite(phase)):
        raise RuntimeError(f"{path}: pi_phase_ps does not hold {CODES} finite phases")
    return phase


def largest_difference(first_ps, second_ps):
    """Largest difference of two curves at one code after removing their mean offset, in ps, and its code."""
    apart = (np.asarray(first_ps) - np.asarray(second_ps) + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2
    centred = apart - apart.mean()
    worst = int(np.argmax(np.abs(centred)))
    return float(abs(centred[worst])), worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    # a mismatch sample has no model curve of its own draw
    if os.environ.get("SIGNOFF_SEED"):
        print(f"picurve: mismatch sample at {corner}; the model is characterised at nominal corners only, "
              "so no curve is compared")
        return 0
    model_file = ROOT / "characterisation" / f"{corner}.json"
    print(f"picurve: static curve in {folder / 'pi_phase.txt'} against the model's in {model_file}")
    try:
        worst, code = largest_difference(read_static(folder / "pi_phase.txt"), read_model(model_file))
    except RuntimeError as error:
        print(f"picurve: failed: {error}", file=sys.stderr)
        return 1
    print(f"picurve: worst at code {code}")
    print(f"curve_difference_ps = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
