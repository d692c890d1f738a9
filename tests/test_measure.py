"""Known-answer tests of model/measure.py.

The cases are those of tests/cases/index.toml, written with their waveform files by
tests/cases/make_cases.py (each with the hand computation of its answer). The generator is run again
into a temporary folder and the committed files must be byte-equal to what it writes. Each function
is then checked on each case against the hand-computed answer within the tolerance stated beside it,
and each bad input must raise MeasureError with the expected words in its message, never return a
number. One more check reads a file that ngspice itself writes with `wrdata`.
Run: python3 -m pytest tests/test_measure.py -q   (from the repository root)
"""
import math
import os
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import measure as ms  # noqa: E402

CASES_DIR = os.path.join(ROOT, "tests", "cases")
with open(os.path.join(CASES_DIR, "index.toml"), "rb") as _f:
    CASES = tomllib.load(_f)["case"]


def _bits(s):
    return [int(ch) for ch in s]


def _load(c):
    return ms.load_wrdata(os.path.join(CASES_DIR, c["file"]), c["ncols"])


def run_case(c):
    """Call the case's function; return its figures as a dict named as the case's `expect`."""
    f = c["func"]
    if f == "load":
        names, d = ms.load_wrdata_named(os.path.join(CASES_DIR, c["file"]), c["ncols"])
        assert len(names) == c["ncols"] and d.shape == (d.shape[0], c["ncols"])
        return {"rows": d.shape[0], "t_last": d[-1, 0], "v_last": d[-1, 1]}
    if f == "impedance":
        return {"ohm": ms.impedance(c["v_pad"], c["i_pad"])}
    d = _load(c)
    t = d[:, 0]
    if f == "eye":
        return ms.eye(t, d[:, 1], c["ui"], c["t0"], _bits(c["bits"]), c["skip_bits"],
                      vref=c.get("vref"))
    if f == "find_t0":
        return {"t0": ms.find_t0(t, d[:, 1], c["ui"], _bits(c["bits"]), c["t_lo"], c["t_hi"],
                                 vmid=c.get("vmid"))}
    if f == "slew":
        return {"slew_vns": ms.slew(t, d[:, 1], c["t_edge"], c["ui"], c["rising"], c["v_low"],
                                    c["v_high"])}
    if f == "duty":
        return {"duty_pct": ms.duty(t, d[:, 1], c["t_start"], c["t_stop"], c["vmid"])}
    if f == "energy":
        v = c["v_scalar"] if "v_scalar" in c else d[:, 1]
        i = -d[:, 2] if c.get("negate_i") else d[:, 2]
        return {"energy_j": ms.energy(t, v, i, c["t_start"], c["t_stop"], c["nbits"])}
    raise AssertionError(f"case {c['name']}: unknown func {f!r}")


# ---------------------------------------------------------------------------------------------
# The committed cases are the generator's output

def test_cases_match_generator(tmp_path):
    # Run the generator's source directly (no bytecode cache left in tests/cases/).
    path = os.path.join(CASES_DIR, "make_cases.py")
    gen = {"__name__": "make_cases", "__file__": path}
    with open(path) as f:
        exec(compile(f.read(), path, "exec"), gen)
    written = gen["write_cases"](str(tmp_path))
    # Subfolders hold other benches' cases.
    committed = sorted(n for n in os.listdir(CASES_DIR)
                       if n != "make_cases.py" and not n.startswith(".")
                       and os.path.isfile(os.path.join(CASES_DIR, n)))
    assert committed == written, "tests/cases/ differs from the generator's file list: run make cases"
    for name in written:
        with open(tmp_path / name, "rb") as a, open(os.path.join(CASES_DIR, name), "rb") as b:
            assert a.read() == b.read(), f"tests/cases/{name} differs from the generator's output"


def test_cases_size_and_headers():
    total = 0
    for name in os.listdir(CASES_DIR):
        p = os.path.join(CASES_DIR, name)
        if name == "make_cases.py" or not os.path.isfile(p):
            continue
        total += os.path.getsize(p)
        with open(p, "rb") as f:
            first = f.readline()
        assert first[:1] in (b"*", b"#") and b"make_cases.py" in first, \
            f"{name}: first line must be a comment naming the generator"
    assert total < 300_000, f"case files total {total} bytes, over the 300 kB budget"


# ---------------------------------------------------------------------------------------------
# Known answers

GOOD = [c for c in CASES if "expect" in c]
BAD = [c for c in CASES if "raises" in c]


def test_every_case_has_an_answer():
    assert CASES and all(("expect" in c) != ("raises" in c) for c in CASES)
    assert {c["func"] for c in GOOD} >= {"load", "eye", "find_t0", "slew", "duty", "energy",
                                         "impedance"}
    assert {c["func"] for c in BAD} >= {"load", "eye", "find_t0", "slew", "duty", "energy",
                                        "impedance"}


@pytest.mark.parametrize("c", GOOD, ids=[c["name"] for c in GOOD])
def test_known_answer(c):
    got = run_case(c)
    for key, want in c["expect"].items():
        tol = c["tol"][key]
        val = got[key]
        assert isinstance(val, (int, float)) and math.isfinite(val), f"{key} = {val!r}"
        assert abs(val - want) <= tol, (
            f"{c['name']}: {key} = {val!r}, expected {want!r} +- {tol!r} ({c['why']})")


@pytest.mark.parametrize("c", BAD, ids=[c["name"] for c in BAD])
def test_refusal(c):
    with pytest.raises(ms.MeasureError) as ei:
        got = run_case(c)
        pytest.fail(f"{c['name']}: returned {got!r} instead of refusing ({c['why']})")
    msg = str(ei.value)
    assert c["raises"] in msg, f"{c['name']}: message {msg!r} lacks {c['raises']!r}"
    if c["func"] == "load":
        assert c["file"] in msg, f"the message must name the file: {msg!r}"
    if "line" in c:
        assert f"line {c['line']}:" in msg, f"the message must name line {c['line']}: {msg!r}"


# ---------------------------------------------------------------------------------------------
# Beyond the case files

def test_error_is_a_value_error():
    assert issubclass(ms.MeasureError, ValueError)


def test_load_empty_file(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_bytes(b"")
    with pytest.raises(ms.MeasureError, match="empty file"):
        ms.load_wrdata(str(p), 2)
    with pytest.raises(ms.MeasureError, match="ncols"):
        ms.load_wrdata(os.path.join(CASES_DIR, "wr_good.txt"), 1)


def test_load_ngspice_layout_without_comment(tmp_path):
    """ngspice writes no comment line: the header comes first."""
    src = open(os.path.join(CASES_DIR, "wr_good.txt")).read().split("\n", 1)[1]
    p = tmp_path / "plain.txt"
    p.write_text(src)
    names, d = ms.load_wrdata_named(str(p), 3)
    assert names == ["time", "v(pad)", "i(vddq)"] and d.shape == (5, 3)


def test_ngspice_wrdata_roundtrip(tmp_path):
    """A file written by ngspice's own wrdata: loads, and a PULSE edge of 40 ps from 0.30 to
    0.70 V measures 0.40 V / 40 ps = 10 V/ns (ngspice puts time points on the PULSE corners)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the wrdata round trip cannot run")
    deck = tmp_path / "wr.sp"
    deck.write_text(
        "wrdata round trip\n"
        "V1 a 0 PULSE(0.3 0.7 100p 40p 40p 210p 500p)\n"
        "R1 a 0 60\n"
        ".control\nset wr_singlescale\nset wr_vecnames\ntran 1p 1.6n\n"
        f"wrdata {tmp_path / 'out.txt'} v(a) i(V1)\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60,
                       cwd=tmp_path)
    out = tmp_path / "out.txt"
    assert out.exists(), f"ngspice wrote no data: {r.stdout[-2000:]} {r.stderr[-2000:]}"
    names, d = ms.load_wrdata_named(str(out), 3)
    assert names == ["time", "v(a)", "i(V1)"]
    assert d[-1, 0] == pytest.approx(1.6e-9, rel=1e-6)
    t, v, i = d[:, 0], d[:, 1], d[:, 2]
    assert ms.slew(t, v, 100e-12, 125e-12, True, 0.3, 0.7) == pytest.approx(10.0, rel=1e-3)
    assert ms.slew(t, v, 350e-12, 125e-12, False, 0.3, 0.7) == pytest.approx(10.0, rel=1e-3)
    with pytest.raises(ms.MeasureError, match="reversed"):
        ms.slew(t, v, 350e-12, 125e-12, True, 0.3, 0.7)
    # Duty of the 500 ps PULSE: high 210 ps plus half of each 40 ps edge = 250 ps, so 50 %.
    assert ms.duty(t, v, 50e-12, 1.55e-9, 0.5) == pytest.approx(50.0, abs=0.01)
    # The source delivers v^2/R: 0.7^2/60 while high; ngspice's i(V1) is negative then.
    e = ms.energy(t, v, i, 160e-12, 300e-12, 1)
    assert e == pytest.approx(0.49 / 60 * 140e-12, rel=1e-3)
    k = np.argmin(abs(t - 200e-12))
    assert ms.impedance(v[k], -i[k]) == pytest.approx(60.0, rel=1e-6)


def test_eye_from_found_t0():
    """find_t0's answer folds the same eye as the known t0 (eye_slewlim_open)."""
    c = next(c for c in CASES if c["name"] == "eye_slewlim_open")
    d = _load(c)
    bits = _bits(c["bits"])
    t0 = ms.find_t0(d[:, 0], d[:, 1], c["ui"], bits, 0.0, 3 * c["ui"])
    ey = ms.eye(d[:, 0], d[:, 1], c["ui"], t0, bits)
    assert ey["height_v"] == pytest.approx(c["expect"]["height_v"], abs=0.5e-3)
    assert ey["width_ui"] == pytest.approx(c["expect"]["width_ui"], abs=0.004)


def test_eye_straddling_the_boundary():
    """t0 half a UI off (at the eye's centre) still folds the whole eye: eye_ramp's width 1.0 UI
    and height 0.40 V, the best instant now next to the bit boundary."""
    c = next(c for c in CASES if c["name"] == "eye_ramp")
    d = _load(c)
    ui = c["ui"]
    ey = ms.eye(d[:, 0], d[:, 1], ui, c["t0"] + ui / 2, _bits(c["bits"])[:-1])
    assert ey["height_v"] == pytest.approx(0.40, abs=0.5e-3)
    assert ey["width_ui"] == pytest.approx(1.0, abs=0.004)


def test_eye_accepts_bools_and_arrays():
    c = next(c for c in CASES if c["name"] == "eye_ramp")
    d = _load(c)
    b = np.array(_bits(c["bits"]), dtype=bool)
    ey = ms.eye(list(d[:, 0]), list(d[:, 1]), c["ui"], c["t0"], b)
    assert ey["nbits"] == 127 and ey["height_v"] == pytest.approx(0.40, abs=0.5e-3)
    with pytest.raises(ms.MeasureError, match="only 0 and 1"):
        ms.eye(d[:, 0], d[:, 1], c["ui"], c["t0"], [0, 1, 2] * 10)


@pytest.mark.parametrize("bad", ["nan_t", "short", "backwards", "mismatch"])
def test_waveform_arrays_refused(bad):
    t = np.linspace(0, 1e-9, 101)
    v = 0.5 + 0.2 * np.sin(2 * np.pi * 4e9 * t)
    if bad == "nan_t":
        t = t.copy()
        t[5] = np.nan
    elif bad == "short":
        t, v = t[:1], v[:1]
    elif bad == "backwards":
        t = t[::-1]
    else:
        v = v[:-1]
    for call in (lambda: ms.slew(t, v, 0.0, 125e-12, True, 0.3, 0.7),
                 lambda: ms.duty(t, v, 0.0, 1e-9, 0.5),
                 lambda: ms.energy(t, v, v, 0.0, 1e-9, 1),
                 lambda: ms.eye(t, v, 125e-12, 0.0, [0, 1] * 4),
                 lambda: ms.find_t0(t, v, 125e-12, [0, 1] * 2, 0.0, 1e-10)):
        with pytest.raises(ms.MeasureError):
            call()


def test_impedance_refuses_arrays():
    with pytest.raises(ms.MeasureError, match="one number"):
        ms.impedance([0.35, 0.35], [8.75e-3, 8.75e-3])
    assert ms.impedance(np.array([0.35]), np.float64(8.75e-3)) == pytest.approx(40.0)
