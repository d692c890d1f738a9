#!/usr/bin/env python3
"""Training trace plot: the VREF and strobe codes and the byte's errors at each scan step."""
import argparse
import csv
import sys

FIELDS = ("step", "scan", "vref_code", "dly_code", "errors", "pass")


def read_trace(path):
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        sys.exit(f"plot_training: {e}")
    if not rows or tuple(rows[0].keys()) != FIELDS:
        sys.exit(f"plot_training: {path} is not a training trace (columns {', '.join(FIELDS)})")
    try:
        return [{k: (r[k] if k == "scan" else int(r[k])) for k in FIELDS} for r in rows]
    except (TypeError, ValueError) as e:
        sys.exit(f"plot_training: {path}: unreadable row ({e})")


def main():
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("trace", help="training_trace_CORNER.csv written by benches/logic.py")
    p.add_argument("png")
    p.add_argument("--title", default="")
    args = p.parse_args()
    rows = read_trace(args.trace)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    step = [r["step"] for r in rows]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.2), dpi=90, sharex=True)
    top.step(step, [r["dly_code"] for r in rows], where="post", label="strobe code (dqsdly)")
    top.step(step, [r["vref_code"] for r in rows], where="post", label="VREF code")
    top.set_ylabel("code")
    top.legend(fontsize=7, loc="upper left")
    bottom.semilogy(step, [max(r["errors"], 0.5) for r in rows], ".", ms=3)
    bottom.set_ylabel("byte errors (0 drawn at 0.5)")
    bottom.set_xlabel("scan step")
    top.set_title(args.title, fontsize=8)
    fig.tight_layout()
    fig.savefig(args.png)


if __name__ == "__main__":
    main()
