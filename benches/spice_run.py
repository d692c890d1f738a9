"""ngspice runs of the command benches: one thread, each deck and its log in the run folder."""
import os
import re
import resource
import shutil
import subprocess


class BenchError(Exception):
    pass


# A log line that marks a failed run, whatever the exit code (ngspice can abort with 0).
_LOG_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                        r"no such command|undefined parameter|unknown parameter|unable to open|"
                        r"too (few|many) parameters|unknown subckt|could not find|"
                        r"no such (device|parameter)|measure.*failed|^\s*warning: .*not found",
                        re.I)


def log_errors(text):
    return [line.strip()[:160] for line in text.splitlines() if _LOG_ERROR.search(line)]


def write_spiceinit(work, extra=()):
    """The run folder's .spiceinit: one thread, the BSIM-CMG OSDI model, then the extra lines."""
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        f.write(f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
        for line in extra:
            f.write(line + "\n")


# ngspice writes its notes to stderr at once and its echo lines to stdout in blocks, so a note
# (gmin stepping in a DC sweep of codes) can land inside a printed figure. Line buffering keeps
# every figure's line whole.
STDBUF = shutil.which("stdbuf")


def run_deck(work, name, text, end_mark):
    """Writes NAME.sp, runs ngspice on it into NAME.log, and returns (log text, CPU seconds).

    The run fails on a non-zero exit, an error line in the log, or a log without end_mark.
    """
    deck = os.path.join(work, f"{name}.sp")
    log = os.path.join(work, f"{name}.log")
    with open(deck, "w") as f:
        f.write(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=work, OPENBLAS_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if shutil.which("ngspice", path=env.get("PATH")) is None:
        raise BenchError("ngspice is not on PATH")
    line_buffered = [STDBUF, "-oL"] if STDBUF else []
    try:
        with open(log, "w") as lf:
            rc = subprocess.run(line_buffered + ["ngspice", "-b", deck], cwd=work, stdout=lf,
                                stderr=subprocess.STDOUT, env=env).returncode
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log, errors="replace") as f:
        out = f.read()
    bad = log_errors(out)
    if rc != 0 or bad or end_mark not in out:
        why = "; ".join(bad[:3]) if bad else ("exit code %d" % rc if rc else "no end marker")
        raise BenchError(f"the {name} run failed ({why}); see {log}")
    return out, cpu


def code_bit_ramps(nets, sweep, codes):
    """B-sources holding nets[k] at bit k of the code that the node `sweep` carries, in 0/vdd, with
    ramps between neighbouring codes.

    A DC sweep of a code that jumps every bit at once failed to converge (and one operating point a
    code converged to a wrong root at ff); the ramps let the sweep subdivide a step through
    intermediate gate levels, and every whole code is still exact.
    """
    lines = []
    for k, net in enumerate(nets):
        points = []
        for c in range(codes):
            level = "{vdd}" if (c >> k) & 1 else "0"
            points += [f"{c - 0.3:g}", level, f"{c + 0.3:g}", level]
        lines.append(f"B{net} {net} 0 v = pwl(v({sweep}), {', '.join(points)})")
    return "\n".join(lines)
