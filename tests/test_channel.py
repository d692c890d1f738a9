"""The channel's transient pulse response agrees with its AC transfer function.

One deck (channel/channel.sp with a pad at each end, 45 ohm at both ports) is run twice in ngspice:
.ac from 25 MHz to 100 GHz in 25 MHz steps, and .tran of a one-UI pulse (125 ps at half height,
10 ps edges, 2 V behind 45 ohm). The far-pad pulse response predicted as
    y(t) = IFFT[ H(f) * X(f) ],   H = V(far) / V(source) from .ac,  X = the pulse's exact spectrum,
must match the transient one:
    peak within PEAK_TOL of the transient peak, its time within PEAK_TIME_TOL,
    RMS error over the first WINDOW within RMS_TOL of the transient peak.
A run that cannot happen (no ngspice, an error, an analysis that stops short) fails the test.
"""
import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel" / "channel.sp"
PAD = ROOT / "blocks" / "pad.sp"

DF = 25e6          # AC step; the IFFT window is 1/DF = 40 ns, long against the response's tail
FMAX = 100e9       # AC stop; the pulse and the pads leave < -60 dB above it
FPAD = 800e9       # zero-padded band of the IFFT, so its time step is 1/(2*FPAD) = 0.625 ps
T0, TR, PW = 20e-12, 10e-12, 115e-12   # pulse: delay, 10 ps edges, flat top (125 ps at 50 %)
AMP = 2.0          # source volts behind 45 ohm (1 V into a matched line)
TSTOP = 3e-9
WINDOW = 3e-9
PEAK_TOL = 0.02
PEAK_TIME_TOL = 2e-12
RMS_TOL = 0.02

DECK = """channel pulse check
.param cscale=1 wload=0.15f
.include {channel}
.include {pad}
Vdd vdd 0 0.7
Vs src 0 {src}
Rs src near 45
Xpn near vdd 0 pad
Xch near far channel
Xpf far vdd 0 pad
Rl far 0 45
.control
set num_threads=1
{analysis}
.endc
.end
"""


def run_ngspice(tmp, name, src, analysis):
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the channel check cannot run")
    deck = tmp / f"{name}.sp"
    deck.write_text(DECK.format(channel=CHANNEL, pad=PAD, src=src, analysis=analysis))
    proc = subprocess.run([exe, "-b", deck.name], cwd=tmp, capture_output=True, text=True,
                          timeout=120)
    log = proc.stdout + proc.stderr
    (tmp / f"{name}.log").write_text(log)
    if proc.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice {name} run failed (exit {proc.returncode}):\n{log[-3000:]}")
    return log


def read_columns(path, ncol):
    if not path.exists():
        pytest.fail(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != ncol:
        pytest.fail(f"{path.name}: expected {ncol} columns, got shape {data.shape}")
    return data


def read_columns_any(path):
    if not path.exists():
        pytest.fail(f"ngspice wrote no {path.name}")
    return np.loadtxt(path)


def pulse_spectrum(f):
    """Exact spectrum of PULSE(0 AMP T0 TR TR PW): a rect of width PW+TR convolved with a
    unit-area rect of width TR, centred at T0 + TR + PW/2."""
    return (AMP * (PW + TR) * np.sinc(f * (PW + TR)) * np.sinc(f * TR)
            * np.exp(-2j * np.pi * f * (T0 + TR + PW / 2)))


@pytest.fixture(scope="module")
def responses(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("channel")
    (tmp / ".spiceinit").write_text("set num_threads=1\n")
    npts = int(round(FMAX / DF))
    run_ngspice(tmp, "ac", "dc 1 ac 1",
                f"op\nwrdata dc.txt v(far)\nac lin {npts} {DF:g} {FMAX:g}\nwrdata ac.txt v(far)")
    run_ngspice(tmp, "tran", f"dc 0 pulse(0 {AMP} {T0:g} {TR:g} {TR:g} {PW:g} 1)",
                f"tran 0.25p {TSTOP:g} 0 0.25p\nwrdata tran.txt v(far)")

    ac = read_columns(tmp / "ac.txt", 3)
    f = ac[:, 0]
    if abs(f[-1] - FMAX) > 1e-6 * FMAX or len(f) != npts:
        pytest.fail(f"AC stopped short: last point {f[-1]:g} Hz of {FMAX:g}, {len(f)} points")
    if np.max(np.abs(np.diff(f) - DF)) > 1e-6 * DF:
        pytest.fail("AC points are not on the 25 MHz grid")
    tr = read_columns(tmp / "tran.txt", 2)
    if tr[-1, 0] < TSTOP * (1 - 1e-9):
        pytest.fail(f"transient stopped short at {tr[-1, 0]:g} s of {TSTOP:g} s")

    # H(0) from the operating point (1 V DC at the source), since the .ac grid starts at DF.
    dc = np.atleast_2d(read_columns_any(tmp / "dc.txt"))
    h = ac[:, 1] + 1j * ac[:, 2]
    h = np.concatenate([[dc[0, -1]], h])
    fk = np.arange(len(h)) * DF
    y_spec = h * pulse_spectrum(fk)
    nfft = 2 * int(round(FPAD / DF))
    dt = 1.0 / (nfft * DF)
    y = np.fft.irfft(y_spec, n=nfft) / dt
    t = np.arange(nfft) * dt
    keep = t <= WINDOW
    t, y = t[keep], y[keep]
    y_tran = np.interp(t, tr[:, 0], tr[:, 1])
    return t, y, y_tran


def test_pulse_peak_matches(responses):
    t, y_fft, y_tran = responses
    peak_tran = y_tran.max()
    peak_fft = y_fft.max()
    err = abs(peak_fft - peak_tran) / peak_tran
    dt_peak = abs(t[np.argmax(y_fft)] - t[np.argmax(y_tran)])
    print(f"peak: tran {peak_tran * 1e3:.2f} mV, fft {peak_fft * 1e3:.2f} mV, error {err * 100:.3f} %,"
          f" peak time difference {dt_peak * 1e12:.3f} ps")
    assert peak_tran > 0.3, f"pulse response peak {peak_tran:g} V is implausibly small"
    assert err <= PEAK_TOL
    assert dt_peak <= PEAK_TIME_TOL


def test_pulse_shape_matches(responses):
    t, y_fft, y_tran = responses
    peak_tran = y_tran.max()
    rms = np.sqrt(np.mean((y_fft - y_tran) ** 2)) / peak_tran
    worst = np.max(np.abs(y_fft - y_tran)) / peak_tran
    print(f"RMS error {rms * 100:.3f} % of peak, worst sample {worst * 100:.3f} % of peak")
    assert rms <= RMS_TOL
