#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "build", "flow", "results", "asap7", "dq_ctrl", "base")
PIXELS = 480

# The supply grid covers the cells at this size, so it is hidden.
SCRIPT = """\
read_db {odb}
save_image -width {pixels} -display_option {{Nets/Power false}} -display_option {{Nets/Ground false}} {png}
"""


def main():
    p = argparse.ArgumentParser(description="PNG of the laid-out dq_ctrl from an OpenROAD database")
    p.add_argument("--odb", default=os.path.join(RESULTS, "6_final.odb"))
    p.add_argument("--out", default=os.path.join(ROOT, "doc", "img", "layout_dq_ctrl.png"))
    args = p.parse_args()
    if not os.path.isfile(args.odb):
        sys.exit(f"plot_layout: no database at {args.odb} (run python3 flow/run.py first)")
    out = os.path.abspath(args.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)

    # openroad draws without a display through Qt's offscreen platform
    with tempfile.TemporaryDirectory() as work:
        script = os.path.join(work, "image.tcl")
        with open(script, "w") as f:
            f.write(SCRIPT.format(odb=os.path.abspath(args.odb), pixels=PIXELS, png=out))
        env = dict(os.environ, QT_QPA_PLATFORM="offscreen", XDG_RUNTIME_DIR=work)
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", script],
                                capture_output=True, text=True, env=env, timeout=300)
    if result.returncode != 0 or not os.path.isfile(out):
        sys.exit(f"plot_layout: openroad did not write {out}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    # 16 colours keep the committed file small
    from PIL import Image
    Image.open(out).convert("RGB").quantize(colors=16).save(out, optimize=True)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
