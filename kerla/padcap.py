# Pad capacitance from the termination bench

import math
import os
import sys

import numpy as np

from kerla import post


DATA_FILE = "padcap.dat"
CAPACITANCE_FREQUENCY = 2e9
RETURN_LOSS_FREQUENCY = 8e9
RESISTANCE_FREQUENCY = 1e8
DIFFERENTIAL_REFERENCE = 100.0

# wrdata row: each vector as its scale, real part and imaginary part
VECTORS = ("v_p", "i_p", "v_n", "i_n")
COLUMNS = 3 * len(VECTORS)


class PadDataError(ValueError):
    pass


def read_pads(path):
    """Read the bench's rows into a frequency array and complex pad voltages and currents."""
    if not os.path.isfile(path):
        raise PadDataError("no pad data at " + path)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != COLUMNS:
                raise PadDataError("%s line %d: %d columns, expected %d" % (path, number, len(fields), COLUMNS))
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise PadDataError("%s line %d: not a number" % (path, number))
            if not all(math.isfinite(value) for value in values):
                raise PadDataError("%s line %d: value not finite" % (path, number))
            rows.append(values)
    if not rows:
        raise PadDataError("no rows in " + path)

    table = np.array(rows)
    freq = table[:, 0]
    if np.any(freq <= 0) or np.any(table[:, 0::3] != freq[:, None]):
        raise PadDataError(path + ": frequencies are not positive or do not agree across vectors")
    data = {name: table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k, name in enumerate(VECTORS)}
    return freq, data


def pad_capacitance_ff(freq, voltage, current):
    """Capacitance of the admittance current/voltage, Im(Y) / omega, in fF."""
    freq = np.asarray(freq, dtype=float)
    voltage = np.asarray(voltage, dtype=complex)
    if np.any(freq <= 0) or np.any(voltage == 0):
        raise PadDataError("capacitance needs a positive frequency and a nonzero pad voltage")
    admittance = np.asarray(current, dtype=complex) / voltage
    return admittance.imag / (2 * np.pi * freq) * 1e15


def worst_ff(capacitances):
    """Least pad capacitance, because the limit is a minimum."""
    values = np.asarray(capacitances, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PadDataError("no valid pad capacitance")
    return float(np.min(values))


def differential_impedance(v_p, i_p, v_n, i_n):
    return (v_p - v_n) / ((i_p - i_n) / 2)


def differential_return_loss_db(v_p, i_p, v_n, i_n):
    impedance = differential_impedance(v_p, i_p, v_n, i_n)
    reflection = (impedance - DIFFERENTIAL_REFERENCE) / (impedance + DIFFERENTIAL_REFERENCE)
    return -20 * np.log10(np.abs(reflection))


def _row(freq, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e-6 * target:
        raise PadDataError("no row at %g Hz" % target)
    return index


def run(folder):
    freq, data = read_pads(os.path.join(folder, DATA_FILE))
    at_cap = _row(freq, CAPACITANCE_FREQUENCY)
    at_loss = _row(freq, RETURN_LOSS_FREQUENCY)
    at_resistance = _row(freq, RESISTANCE_FREQUENCY)

    # capacitance of each pad, worst of the two
    caps = [pad_capacitance_ff(freq[at_cap], data["v_" + side][at_cap], data["i_" + side][at_cap])
            for side in "pn"]
    worst = worst_ff(caps)

    # differential return loss and termination, printed only
    pads = [data[name] for name in VECTORS]
    loss = differential_return_loss_db(*[vector[at_loss] for vector in pads])
    resistance = differential_impedance(*[vector[at_resistance] for vector in pads]).real / 2

    print("pad capacitance at %g GHz: pad_p %.2f fF, pad_n %.2f fF"
          % (freq[at_cap] / 1e9, caps[0], caps[1]))
    print("pad_cap_ff = %.3f" % worst)
    print("rl_8g_db = %.2f" % loss)
    print("term_ohm = %.2f" % resistance)


def main(argv=None):
    return post.main(run, PadDataError, "padcap", argv)


if __name__ == "__main__":
    sys.exit(main())
