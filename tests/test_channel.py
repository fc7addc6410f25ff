# Channel ladder against its own S21

import importlib.util
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "channel", "channel.spice")

DT = 0.5e-12
WINDOW = 8e-9
SIMULATED = 3e-9
PULSE_START = 100e-12
EDGE = 20e-12
HALF_WIDTH = 62.5e-12



def load_fit():
    spec = importlib.util.spec_from_file_location("fit_channel", os.path.join(ROOT, "channel", "fit_channel.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_ngspice(folder, analysis, vector_file, source):
    deck = "\n".join([
        "Channel pulse check",
        ".include " + NETLIST,
        "vsrc_p src_p 0 " + source % 0.5,
        "vsrc_n src_n 0 " + source % -0.5,
        "rsrc_p src_p in_p 50",
        "rsrc_n src_n in_n 50",
        "xdut in_p in_n out_p out_n channel",
        "rload_p out_p 0 50",
        "rload_n out_n 0 50",
        ".control",
        "set num_threads=1",
        analysis,
        "let out = v(out_p) - v(out_n)",
        "wrdata %s out" % vector_file,
        ".endc",
        ".end",
        "",
    ])
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return np.loadtxt(os.path.join(folder, vector_file))


def pulse(t):
    """Unit trapezoid, 62.5 ps between mid-edges, 20 ps edges."""
    rise = np.clip((t - PULSE_START) / EDGE, 0, 1)
    fall = np.clip((t - PULSE_START - HALF_WIDTH) / EDGE, 0, 1)
    return rise - fall


@pytest.fixture(scope="module")
def responses(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("channel"))
    count = int(round(WINDOW / DT))
    step = 1 / WINDOW
    bins = int(100e9 / step)

    print("running the AC sweep to 100 GHz")
    ac = run_ngspice(folder, "ac lin %d 0 %g" % (bins + 1, bins * step), "ac.dat", "dc 0 ac %g")
    freq = ac[:, 0]
    transfer = ac[:, 1] + 1j * ac[:, 2]

    print("running the transient pulse")
    source = "pulse(0 %%g %g %g %g %g 1)" % (PULSE_START, EDGE, EDGE, HALF_WIDTH - EDGE)
    tran = run_ngspice(folder, "tran 0.1p %g 0 %g" % (SIMULATED, DT), "tran.dat", source)

    time = np.arange(count) * DT
    spectrum = np.fft.rfft(pulse(time))
    full = np.zeros_like(spectrum)
    full[: bins + 1] = transfer
    from_s21 = np.fft.irfft(spectrum * full, count)

    shown = time <= SIMULATED
    from_tran = np.interp(time[shown], tran[:, 0], tran[:, 1])
    return dict(time=time[shown], tran=from_tran, ifft=from_s21[shown], freq=freq, transfer=transfer)


def test_pulse_matches_ifft(responses):
    time, tran, ifft = responses["time"], responses["tran"], responses["ifft"]
    peak_tran, peak_ifft = np.max(tran), np.max(ifft)
    shift = time[np.argmax(tran)] - time[np.argmax(ifft)]
    error = np.max(np.abs(tran - ifft)) / peak_ifft
    print("peak %.4f V (transient) against %.4f V (IFFT), shift %.2f ps, worst error %.2f%% of peak"
          % (peak_tran, peak_ifft, shift * 1e12, error * 100))
    assert abs(peak_tran / peak_ifft - 1) < 0.02
    assert abs(shift) < 2e-12
    assert error < 0.02


def test_pulse_delay_and_height(responses):
    time, tran = responses["time"], responses["tran"]
    center = PULSE_START + EDGE / 2 + HALF_WIDTH / 2
    delay = time[np.argmax(tran)] - center
    print("pulse peak %.3f V after %.1f ps" % (np.max(tran), delay * 1e12))
    assert 395e-12 < delay < 425e-12
    # 1 V differential EMF into matched ports gives 0.5 V with no loss
    assert 0.2 < np.max(tran) < 0.4


def test_model_matches_ngspice(responses):
    fit = load_fit()
    values = fit.fit()
    freq = responses["freq"]
    pick = (freq > 0) & (freq <= 30e9)
    model, _ = fit.s_parameters(freq[pick], values, fit.BULK_DELAY)
    simulated = 2 * responses["transfer"][pick]
    loss_error = np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(simulated))))
    phase_error = np.max(np.abs(np.angle(model / simulated)))
    print("model against ngspice to 30 GHz: %.4f dB, %.3f rad" % (loss_error, phase_error))
    assert loss_error < 0.02
    assert phase_error < 0.01


def test_netlist_is_current(tmp_path):
    fit = load_fit()
    path = str(tmp_path / "channel.spice")
    print("refitting and comparing with channel/channel.spice")
    fit.write_netlist(fit.fit(), path)
    with open(path) as fresh, open(NETLIST) as stored:
        fresh_tokens, stored_tokens = fresh.read().split(), stored.read().split()
    assert len(fresh_tokens) == len(stored_tokens)
    for new, old in zip(fresh_tokens, stored_tokens):
        if "=" in new:
            new, old = new.split("=")[1], old.split("=")[1]
        try:
            assert float(new) == pytest.approx(float(old), rel=1e-4)
        except ValueError:
            assert new == old
