#!/usr/bin/env python3
"""Plot the channel's insertion loss: doc/img/channel_loss.png.

Runs ngspice .ac on channel/channel.sp with a pad at each end (typical corner: cscale = 1,
wload = 0.15 fF), both ports 45 ohm: 2 V behind 45 ohm at the near pad, 45 ohm at the far pad, so
S21 = V(far) / 1 V. Plots |S21| in dB to 16 GHz with the 4 GHz point and the specification's
5.0..5.25 dB band, titled with the run (ngspice version, corner, hash of the channel file).

Usage: python3 scripts/plot_channel.py [--out doc/img/channel_loss.png]
Exits non-zero with a message, and writes nothing, if ngspice is missing or its run fails.
"""
import argparse
import hashlib
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel" / "channel.sp"
PAD = ROOT / "blocks" / "pad.sp"
FSTOP = 16e9
NPTS = 1601            # 10 MHz steps
BAND = (5.0, 5.25)     # specification: channel loss at 4 GHz, pad to pad

DECK = f"""channel insertion loss for the plot
.param cscale=1 wload=0.15f
.include {CHANNEL}
.include {PAD}
Vdd vdd 0 0.7
Vs src 0 dc 0 ac 2
Rs src near 45
Xpn near vdd 0 pad
Xch near far channel
Xpf far vdd 0 pad
Rl far 0 45
.control
set num_threads=1
ac lin {NPTS} 0 {FSTOP:g}
wrdata s21.txt v(far)
.endc
.end
"""


def die(msg):
    print(f"plot_channel: {msg}", file=sys.stderr)
    sys.exit(1)


def run_ac():
    exe = shutil.which("ngspice")
    if exe is None:
        die("ngspice is not on PATH")
    for f in (CHANNEL, PAD):
        if not f.is_file():
            die(f"missing {f.relative_to(ROOT)}")
    import numpy as np
    with tempfile.TemporaryDirectory() as tmp:
        tmp = pathlib.Path(tmp)
        (tmp / ".spiceinit").write_text("set num_threads=1\n")
        (tmp / "s21.sp").write_text(DECK)
        proc = subprocess.run([exe, "-b", "s21.sp"], cwd=tmp, capture_output=True, text=True,
                              timeout=300)
        log = proc.stdout + proc.stderr
        if proc.returncode != 0 or "error" in log.lower():
            die(f"ngspice failed (exit {proc.returncode}):\n{log[-2000:]}")
        out = tmp / "s21.txt"
        if not out.is_file():
            die(f"ngspice wrote no data:\n{log[-2000:]}")
        data = np.loadtxt(out)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] != NPTS or abs(data[-1, 0] - FSTOP) > 1:
        die(f"AC data incomplete: shape {data.shape}, last frequency "
            f"{data[-1, 0] if data.ndim == 2 else 'n/a'}")
    vlog = subprocess.run([exe, "-v"], capture_output=True, text=True, timeout=30).stdout
    version = next((w for w in vlog.split() if w.startswith("ngspice-")), "ngspice")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], version


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "docs" / "img" / "channel_loss.png"))
    args = ap.parse_args()
    try:
        import numpy as np
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as e:
        die(f"{e}: pip install numpy matplotlib")

    f, s21, version = run_ac()
    f, s21 = f[1:], s21[1:]                       # drop 0 Hz for the dB axis
    s21_db = 20 * np.log10(np.abs(s21))
    il4 = -np.interp(4e9, f, s21_db)
    sha = hashlib.sha256(CHANNEL.read_bytes()).hexdigest()[:10]

    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    ax.plot(f / 1e9, s21_db, color="C0", lw=1.6, label="|S21|, pad to pad, 45 ohm ports")
    ax.axhspan(-BAND[1], -BAND[0], color="C2", alpha=0.25,
               label=f"specification at 4 GHz: {BAND[0]:.2f}..{BAND[1]:.2f} dB loss")
    ax.axvline(4.0, color="0.5", lw=0.8, ls="--")
    ax.plot([4.0], [-il4], "o", color="C3", ms=6, label=f"4 GHz: {il4:.3f} dB loss")
    ax.set_xlim(0, FSTOP / 1e9)
    ax.set_ylim(min(-16.0, s21_db.min() - 1), 0.5)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB)")
    ax.grid(True, alpha=0.4)
    ax.legend(loc="lower left", fontsize=9)
    ax.set_title(f"Channel insertion loss: {version} .ac, tt (cscale 1), "
                 f"channel.sp {sha}", fontsize=10)
    fig.tight_layout()

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmpname = tempfile.mkstemp(suffix=".png", dir=out.parent)
    os.close(fd)
    try:
        fig.savefig(tmpname, dpi=100)
        os.chmod(tmpname, 0o644)
        os.replace(tmpname, out)
    except BaseException:
        if os.path.exists(tmpname):
            os.unlink(tmpname)
        raise
    print(f"wrote {out} (il at 4 GHz = {il4:.3f} dB)")


if __name__ == "__main__":
    main()
