"""Measurements on ngspice waveforms: the data file, eye, slew, duty cycle, impedance and energy.

These are the figures of the specification's measurement rows (Architecture, "Measurements"):

  eye        every bit after settling, folded at the UI; height is the inner vertical opening at the
             instant where it is largest, width the inner horizontal opening at VREF (the trained
             VREF, else the mid-level of the settled swing), in UI.
  slew       20 % to 80 % of the settled swing on the launched edge, refused when a crossing is not
             found within one UI of the edge.
  duty       high time over period of a 1010 section, from crossings of the mid-level.
  impedance  V / I of a driver or termination whose pad is held by a source.
  energy     the integral of v*i of a supply source over a window, divided by the bits.

Every function is pure (arrays in, numbers out). Anything that cannot be measured as defined raises
MeasureError with a message that says what was wrong: a refusal is never a number. Times are in
seconds, voltages in volts, currents in amperes; slew is returned in V/ns, duty in percent.
"""
import math
import re

import numpy as np

__all__ = ["MeasureError", "load_wrdata", "load_wrdata_named", "find_t0", "eye", "settled_levels",
           "slew", "duty", "impedance", "energy", "crossings"]

# Eye fold: sample points per UI, and how far the fold looks into each neighbouring UI. The labelled
# eye of bit k is bounded by its own crossings in and out, which sit near the bit boundaries and may
# fall on either side of them; looking half a UI each way measures an eye that straddles the boundary
# (t0 at an edge's start rather than its crossing) whole instead of cutting it at the boundary.
EYE_POINTS_PER_UI = 512
EYE_REACH_UI = 0.5
# A bit counts as settled when it ends a run of at least this many equal bits.
SETTLED_RUN = 3
# find_t0's coarse search step, in UI (the peak is then found by bisection).
T0_COARSE_UI = 1.0 / 64
# find_t0 refuses a best correlation (as a mean level) under this fraction of the half swing.
T0_MIN_MATCH = 0.2
# Duty: allowed spread of periods and of high times, as a fraction of the median period.
DUTY_SPREAD = 0.10


class MeasureError(ValueError):
    """A measurement that cannot be made as defined (bad file, bad waveform, bad arguments)."""


# ---------------------------------------------------------------------------------------------
# The data file

_NUM = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NUM_RE = re.compile(_NUM + r"\Z")
_NONFINITE_RE = re.compile(r"[+-]?(?:nan|inf|infinity)(?:\(.*\))?\Z", re.IGNORECASE)


def load_wrdata_named(path, ncols):
    """Read an ngspice `wrdata` file (`set wr_singlescale`, `set wr_vecnames`).

    Returns (names, data): the header's column names and an array of shape (N, ncols) whose first
    column is time. Lines before the header that start with '*' or '#' are comments (ngspice writes
    none; the project's generated case files carry one). Every fault is a MeasureError naming the file
    and, where there is one, the line: missing or empty file, no header, a header or row with the
    wrong number of columns (truncated or garbled file), a non-numeric token, NaN or inf, a last line
    without its newline (a file cut inside a number can still parse), time not strictly increasing,
    fewer than 2 rows.
    """
    if isinstance(ncols, bool) or not isinstance(ncols, (int, np.integer)) or ncols < 2:
        raise MeasureError(f"load_wrdata: ncols must be an integer >= 2 (time and one vector), "
                           f"got {ncols!r}")
    ncols = int(ncols)
    try:
        with open(path, "rb") as f:
            raw = f.read()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read the data file: {e.strerror or e}") from None
    if not raw.strip():
        raise MeasureError(f"{path}: empty file (no header, no data)")
    # latin-1 maps every byte, so garbled bytes surface as non-numeric tokens with a line number.
    text = raw.decode("latin-1")
    lines = text.split("\n")
    if lines[-1] != "":
        raise MeasureError(f"{path}: line {len(lines)}: the last line has no newline "
                           f"(file truncated while it was written)")
    lines = lines[:-1]

    # Header: the first line that is not a comment.
    k = 0
    while k < len(lines) and lines[k].lstrip().startswith(("*", "#")):
        k += 1
    if k == len(lines):
        raise MeasureError(f"{path}: no header line (only comments)")
    names = lines[k].split()
    if not names or _NUM_RE.match(names[0]):
        raise MeasureError(f"{path}: line {k + 1}: no header line of vector names "
                           f"(write the file with `set wr_vecnames`)")
    if len(names) != ncols:
        raise MeasureError(f"{path}: line {k + 1}: header names {len(names)} columns "
                           f"({' '.join(names)}), expected {ncols}")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: line {k + 1}: first column is '{names[0]}', expected 'time' "
                           f"(a transient written with `set wr_singlescale`)")

    # Rows. Blank lines are allowed only at the end of the file.
    body = lines[k + 1:]
    while body and not body[-1].strip():
        body.pop()
    first_row = k + 2  # line number (1-based) of body[0]
    row_re = re.compile(r"\s*" + _NUM + r"(?:\s+" + _NUM + r"){%d}\s*\Z" % (ncols - 1))
    for j, line in enumerate(body):
        if row_re.match(line) is None:
            raise MeasureError(f"{path}: line {first_row + j}: {_row_fault(line, ncols)}")
    if len(body) < 2:
        raise MeasureError(f"{path}: {len(body)} data row(s), need at least 2")
    data = np.array(" ".join(body).split(), dtype=float).reshape(len(body), ncols)

    bad = ~np.isfinite(data)
    if bad.any():
        j, c = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: line {first_row + j}: column {c + 1} ({names[c]}) is NaN or "
                           f"inf (overflows a double)")
    dt = np.diff(data[:, 0])
    if (dt <= 0).any():
        j = int(np.argmax(dt <= 0)) + 1
        why = ("time goes back: two runs in one file, or a garbled file" if dt[j - 1] < 0 else
               "the same time twice: ngspice's smallest steps need more digits than the file has "
               "(write it with `option numdgt=17`)")
        raise MeasureError(f"{path}: line {first_row + j}: time {data[j, 0]:.17g} does not "
                           f"increase on the previous row's {data[j - 1, 0]:.17g}; {why} (time "
                           f"must be strictly increasing)")
    return names, data


def _row_fault(line, ncols):
    toks = line.split()
    for c, tok in enumerate(toks):
        if _NONFINITE_RE.match(tok):
            return f"column {c + 1} is NaN or inf ({tok!r})"
    for c, tok in enumerate(toks):
        if not _NUM_RE.match(tok):
            return f"non-numeric token {tok!r} in column {c + 1} (garbled file)"
    if not toks:
        return "empty row inside the data (garbled file)"
    return f"row has {len(toks)} columns, expected {ncols} (truncated or garbled file)"


def load_wrdata(path, ncols):
    """Data of an ngspice `wrdata` file as an array of shape (N, ncols); column 0 is time.

    See load_wrdata_named for what is refused.
    """
    return load_wrdata_named(path, ncols)[1]


# ---------------------------------------------------------------------------------------------
# Checks shared by the functions

def _waveform(t, v, what="v"):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"t and {what} must be numeric arrays: {e}") from None
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"t and {what} must be 1-D arrays (got shapes {t.shape}, {v.shape})")
    if t.size != v.size:
        raise MeasureError(f"t and {what} differ in length ({t.size} and {v.size})")
    if t.size < 2:
        raise MeasureError(f"the waveform has {t.size} point(s), need at least 2")
    if not np.isfinite(t).all() or not np.isfinite(v).all():
        raise MeasureError(f"the waveform holds NaN or inf (t or {what})")
    if (np.diff(t) <= 0).any():
        j = int(np.argmax(np.diff(t) <= 0)) + 1
        raise MeasureError(f"time is not strictly increasing (sample {j}: {t[j]:.9g} s after "
                           f"{t[j - 1]:.9g} s)")
    return t, v


def _number(x, name):
    if isinstance(x, bool):
        raise MeasureError(f"{name} must be a number, got {x!r}")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {x!r}") from None
    if a.size != 1:
        raise MeasureError(f"{name} must be one number, got an array of shape {a.shape}")
    f = float(a.reshape(()))
    if not math.isfinite(f):
        raise MeasureError(f"{name} is {f} (NaN or inf)")
    return f


def _ui(ui):
    ui = _number(ui, "ui")
    if ui <= 0:
        raise MeasureError(f"ui must be > 0, got {ui!r}")
    return ui


def _bits(bits):
    try:
        b = np.asarray(bits)
    except Exception as e:  # noqa: BLE001 - any unconvertible input is a refusal
        raise MeasureError(f"bits must be a sequence of 0 and 1: {e}") from None
    if b.ndim != 1 or b.size == 0:
        raise MeasureError(f"bits must be a non-empty 1-D sequence of 0 and 1 (shape {b.shape})")
    try:
        bf = b.astype(float)
    except (TypeError, ValueError):
        raise MeasureError("bits must be a sequence of 0 and 1") from None
    if not np.isin(bf, (0.0, 1.0)).all():
        raise MeasureError("bits must hold only 0 and 1")
    return bf.astype(np.int8)


def crossings(t, v, level, t_a=None, t_b=None):
    """Crossings of `level` in [t_a, t_b]: arrays (times, directions), +1 rising, -1 falling.

    Linear interpolation between samples; a sample exactly at the level counts as above it.
    """
    t, v = _waveform(t, v)
    level = _number(level, "level")
    t_a = t[0] if t_a is None else max(float(t_a), t[0])
    t_b = t[-1] if t_b is None else min(float(t_b), t[-1])
    if t_b <= t_a:
        return np.zeros(0), np.zeros(0, dtype=int)
    inside = (t > t_a) & (t < t_b)
    tt = np.concatenate(([t_a], t[inside], [t_b]))
    vv = np.concatenate(([np.interp(t_a, t, v)], v[inside], [np.interp(t_b, t, v)]))
    above = vv >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = vv[idx], vv[idx + 1]
    tc = tt[idx] + (level - v0) / (v1 - v0) * (tt[idx + 1] - tt[idx])
    return tc, np.where(above[idx + 1], 1, -1)


# ---------------------------------------------------------------------------------------------
# Eye

def find_t0(t, v, ui, bits, t_lo, t_hi, vmid=None):
    """Time at which bit 0 of `bits` starts at this node, searched in [t_lo, t_hi].

    The t0 that maximises the cross-correlation of the waveform with the ideal NRZ of `bits`,
    C(t0) = sum_k s_k * integral of (v - vmid) over [t0 + k*ui, t0 + (k+1)*ui), s_k = +1 for a one
    and -1 for a zero, integrated exactly on the linear interpolation of the samples. C is evaluated
    every ui/64 over the range, then its peak is found between the neighbours of the best point by
    bisection on dC/dt0 = sum_k s_k * (v(t0 + (k+1)*ui) - v(t0 + k*ui)), which is zero where the
    waveform at the rising boundaries balances the waveform at the falling ones: for rising and
    falling edges alike, t0 on the mid-level crossings. Only t0 whose complete pattern
    (len(bits) UIs) lies inside the waveform is tried; none is a refusal, and so is a best
    correlation that is too weak (as a mean level of (v - vmid) * s, under T0_MIN_MATCH of the
    waveform's half swing over the pattern; vmid defaults to the middle of the waveform's range over
    the search span): a waveform that does not carry the pattern, or carries it at another rate. A
    periodic pattern (1010) has one maximum per period: the earliest of equal maxima is returned.
    """
    t, v = _waveform(t, v)
    ui = _ui(ui)
    b = _bits(bits)
    if b.min() == b.max():
        raise MeasureError("find_t0: bits hold only one value: a constant pattern has no timing")
    t_lo, t_hi = _number(t_lo, "t_lo"), _number(t_hi, "t_hi")
    if t_hi < t_lo:
        raise MeasureError(f"find_t0: t_hi {t_hi:.6g} s is before t_lo {t_lo:.6g} s")
    n = b.size
    lo, hi = max(t_lo, t[0]), min(t_hi, t[-1] - n * ui)
    if hi < lo:
        raise MeasureError(
            f"find_t0: the search range [{t_lo:.6g}, {t_hi:.6g}] s holds no complete pattern of "
            f"{n} bits ({n * ui:.6g} s) inside the waveform [{t[0]:.6g}, {t[-1]:.6g}] s")
    if vmid is None:
        span = (t >= lo) & (t <= hi + n * ui)
        vs = v[span] if span.any() else v
        vmid = 0.5 * (vs.max() + vs.min())
    else:
        vmid = _number(vmid, "vmid")

    u = v - vmid
    slope = np.diff(u) / np.diff(t)
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (u[1:] + u[:-1]) * np.diff(t))))
    s = 2.0 * b - 1.0
    edges = np.arange(n + 1) * ui

    def integral(q):
        """Integral of u from t[0] to q on the linear interpolation (exact)."""
        i = np.clip(np.searchsorted(t, q, side="right") - 1, 0, t.size - 2)
        d = q - t[i]
        return cum[i] + u[i] * d + 0.5 * slope[i] * d * d

    def corr(c):
        f = integral(c + edges)
        return float(np.sum(s * np.diff(f)))

    def dcorr(c):
        w = np.interp(c + edges, t, u)
        return float(np.sum(s * np.diff(w)))

    step = T0_COARSE_UI * ui
    cands = lo + step * np.arange(int(math.floor((hi - lo) / step + 1e-9)) + 1)
    if cands[-1] < hi:
        cands = np.append(cands, hi)
    cs = np.array([corr(c) for c in cands])
    k = int(np.argmax(cs))
    best, c_best = float(cands[k]), float(cs[k])
    a, z = float(cands[max(k - 1, 0)]), float(cands[min(k + 1, cands.size - 1)])
    ga, gz = dcorr(a), dcorr(z)
    if a < z and ga > 0 > gz:
        for _ in range(60):  # bisection on the slope of C, to far below a femtosecond
            m = 0.5 * (a + z)
            if dcorr(m) > 0:
                a = m
            else:
                z = m
            if z - a < 1e-9 * ui:
                break
        m = 0.5 * (a + z)
        cm = corr(m)
        if cm >= c_best:
            best, c_best = m, cm
    # The best correlation, as a mean level: about half the swing for a clean match, near zero
    # for a waveform that does not carry the pattern (or carries it at another rate).
    level = c_best / (n * ui)
    span = (t >= best) & (t <= best + n * ui)
    half = 0.5 * (v[span].max() - v[span].min()) if span.any() else 0.0
    if not level > T0_MIN_MATCH * half:
        raise MeasureError(
            f"find_t0: the waveform does not carry the pattern: the best correlation with the "
            f"ideal NRZ, {level:.3g} V about vmid {vmid:.4g} V, is under {T0_MIN_MATCH:.0%} of the "
            f"waveform's half swing {half:.3g} V")
    return float(best)


def _fold(t, v, ui, t0, bits, skip_bits):
    """Labelled fold. Returns (taus, r, vals, b_used, k_used): vals[i, j] = v(t0 + k_used[i]*ui +
    taus[j]), NaN outside the waveform; taus run over [-reach, ui + reach), the nominal UI being
    taus[r:r + EYE_POINTS_PER_UI]; b_used are the labels of the folded bits k_used."""
    n = bits.size
    k_all = np.arange(skip_bits, n)
    start = t0 + k_all * ui
    keep = (start >= t[0] - 1e-6 * ui) & (start + ui <= t[-1] + 1e-6 * ui)
    k_use = k_all[keep]
    m = EYE_POINTS_PER_UI
    r = int(round(EYE_REACH_UI * m))
    taus = np.arange(-r, m + r) * (ui / m)
    times = t0 + k_use[:, None] * ui + taus[None, :]
    vals = np.interp(times, t, v)
    vals[(times < t[0]) | (times > t[-1])] = np.nan
    return taus, r, vals, bits[k_use], k_use


def _runs(mask):
    """(start, stop) index pairs of the True runs of a 1-D boolean array (stop exclusive)."""
    d = np.diff(np.concatenate(([0], mask.astype(np.int8), [0])))
    return list(zip(np.nonzero(d == 1)[0], np.nonzero(d == -1)[0]))


def settled_levels(t, v, ui, t0, bits, skip_bits=0, t_at=None):
    """(v_low, v_high): the settled low and high levels of the labelled waveform.

    Each is the mean, at offset t_at into the bit (default: the eye's t_best), of the folded bits of
    that value that end a run of at least SETTLED_RUN equal bits (the labels before skip_bits count
    as history); where the pattern has no run that long (1010), the longest runs it has.
    """
    t, v = _waveform(t, v)
    ui = _ui(ui)
    b = _bits(bits)
    if t_at is None:
        t_at = eye(t, v, ui, t0, b, skip_bits)["t_best"]
    return _settled(t, v, ui, _number(t0, "t0"), b, int(skip_bits), _number(t_at, "t_at"))


def _settled(t, v, ui, t0, b, skip_bits, t_at):
    run = np.ones(b.size, dtype=int)
    for k in range(1, b.size):
        if b[k] == b[k - 1]:
            run[k] = run[k - 1] + 1
    k_all = np.arange(skip_bits, b.size)
    start = t0 + k_all * ui
    k_use = k_all[(start >= t[0] - 1e-6 * ui) & (start + ui <= t[-1] + 1e-6 * ui)]
    levels = []
    for val in (0, 1):
        ks = k_use[b[k_use] == val]
        need = min(SETTLED_RUN, run[ks].max())
        ks = ks[run[ks] >= need]
        levels.append(float(np.mean(np.interp(t0 + ks * ui + t_at, t, v))))
    return levels[0], levels[1]


def eye(t, v, ui, t0, bits, skip_bits=0, vref=None):
    """Labelled eye of the bits after skip_bits, folded at the UI.

    bits[k] is the logical bit occupying [t0 + k*ui, t0 + (k+1)*ui) at this node; every bit
    k >= skip_bits whose whole UI lies inside the waveform is folded. At each offset tau the inner
    opening is min over ones - max over zeros.

    Returns a dict:
      height_v  the inner vertical opening at the tau in [0, ui) where it is largest (negative when
                the eye is closed); on a flat top, the middle of the flat top;
      t_best    that tau, in seconds from the bit start;
      vref      the level for the width: the given vref, else (v_low + v_high) / 2 of settled_levels
                at t_best;
      width_ui  the inner horizontal opening at vref, in UI: the longest run of tau where every one
                is above vref and every zero below, among the runs that reach into [0, ui); the fold
                looks EYE_REACH_UI into each neighbouring UI so that an eye straddling the bit
                boundary is measured whole; 0 if closed at vref;
      nbits     bits folded;
      v_low, v_high   the settled levels (always computed, also when vref is given);
      t_left, t_right the ends of that run, in seconds from the bit start (both t_best if closed);
      t_centre  (t_left + t_right) / 2, the horizontal centre of the opening at vref (t_best is the
                vertical optimum: on a slowly settling pad it sits late in the UI).
    Refuses: ui <= 0, bits of one value, fewer than 8 bits folded, a folded set of one value.
    """
    t, v = _waveform(t, v)
    ui = _ui(ui)
    t0 = _number(t0, "t0")
    b = _bits(bits)
    if b.min() == b.max():
        raise MeasureError(f"eye: bits hold only one value ({int(b[0])}): no eye to open")
    if isinstance(skip_bits, bool) or not isinstance(skip_bits, (int, np.integer)) or skip_bits < 0:
        raise MeasureError(f"eye: skip_bits must be an integer >= 0, got {skip_bits!r}")
    skip_bits = int(skip_bits)
    taus, r, vals, bf, k_use = _fold(t, v, ui, t0, b, skip_bits)
    nbits = int(bf.size)
    if nbits < 8:
        raise MeasureError(
            f"eye: {nbits} bit(s) folded (bits {skip_bits}..{b.size - 1} whose whole UI lies in the "
            f"waveform [{t[0]:.6g}, {t[-1]:.6g}] s from t0 {t0:.6g} s), need at least 8")
    ones, zeros = bf == 1, bf == 0
    if not ones.any() or not zeros.any():
        raise MeasureError("eye: the folded bits hold only one value: no eye to open")

    v1 = np.where(np.isnan(vals[ones]), np.inf, vals[ones])
    v0 = np.where(np.isnan(vals[zeros]), -np.inf, vals[zeros])
    lo1 = v1.min(axis=0)            # lowest one at each tau
    hi0 = v0.max(axis=0)            # highest zero at each tau
    known = np.isfinite(lo1) & np.isfinite(hi0)
    m = EYE_POINTS_PER_UI
    h = np.where(known, lo1 - hi0, -np.inf)
    hn = h[r:r + m]
    if not np.isfinite(hn).any():
        raise MeasureError("eye: no instant of the UI has both a one and a zero folded")
    hmax = float(hn.max())
    tol = 1e-6  # volts: a flat top is flat to within this
    top = _runs(hn >= hmax - tol)
    j0 = int(np.argmax(hn))
    a, z = next((a, z) for a, z in top if a <= j0 < z)
    t_best = float(taus[r + a] + 0.5 * (taus[r + z - 1] - taus[r + a]))

    v_low, v_high = _settled(t, v, ui, t0, b, skip_bits, t_best)
    vref = 0.5 * (v_low + v_high) if vref is None else _number(vref, "vref")

    margin = np.where(known, np.minimum(lo1 - vref, vref - hi0), -np.inf)
    step = ui / m
    width, t_left, t_right = 0.0, t_best, t_best
    for a, z in _runs(margin > 0):
        if z <= r or a >= r + m:
            continue  # wholly in a neighbouring UI
        left = taus[a]
        if a > 0 and np.isfinite(margin[a - 1]):
            left = taus[a - 1] + step * (-margin[a - 1]) / (margin[a] - margin[a - 1])
        right = taus[z - 1]
        if z < margin.size and np.isfinite(margin[z]):
            right = taus[z - 1] + step * margin[z - 1] / (margin[z - 1] - margin[z])
        if right - left > width * ui:
            width, t_left, t_right = (right - left) / ui, float(left), float(right)
    return {"height_v": hmax, "t_best": t_best, "vref": float(vref), "width_ui": float(width),
            "nbits": nbits, "v_low": v_low, "v_high": v_high, "t_left": t_left,
            "t_right": t_right, "t_centre": 0.5 * (t_left + t_right)}


# ---------------------------------------------------------------------------------------------
# Edges

def slew(t, v, t_edge, ui, rising, v_low, v_high):
    """20 % to 80 % slew of the edge launched at t_edge, in V/ns (positive for either direction).

    v_low and v_high are the settled levels (from the caller). The 20 % and 80 % levels are
    v_low + 0.2 / 0.8 * (v_high - v_low). Refused (MeasureError): an edge going the other way
    (reversed), a waveform already past its first level at t_edge (the edge began earlier), a
    first-level crossing that is crossed back before the second level (not monotonic across 20 %),
    and any crossing not within one UI after t_edge.
    """
    t, v = _waveform(t, v)
    ui = _ui(ui)
    t_edge = _number(t_edge, "t_edge")
    v_low, v_high = _number(v_low, "v_low"), _number(v_high, "v_high")
    if not v_high > v_low:
        raise MeasureError(f"slew: v_high {v_high:.6g} V must be above v_low {v_low:.6g} V")
    if not isinstance(rising, (bool, np.bool_)):
        raise MeasureError(f"slew: rising must be True or False, got {rising!r}")
    if not t[0] <= t_edge < t[-1]:
        raise MeasureError(f"slew: t_edge {t_edge:.6g} s is outside the waveform "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    swing = v_high - v_low
    word = "rising" if rising else "falling"
    # A falling edge of v is a rising edge of -v: measure that, with the levels mirrored.
    w = v if rising else -v
    l_first = (v_low + 0.2 * swing) if rising else -(v_low + 0.8 * swing)
    l_second = (v_low + 0.8 * swing) if rising else -(v_low + 0.2 * swing)
    l_mid = (v_low + 0.5 * swing) * (1 if rising else -1)
    p_first, p_second = ("20 %", "80 %") if rising else ("80 %", "20 %")
    t_end = t_edge + ui
    end_note = "" if t_end <= t[-1] else f" (the waveform ends at {t[-1]:.6g} s)"

    w_edge = float(np.interp(t_edge, t, w))
    tm, dm = crossings(t, w, l_mid, t_edge, t_end)
    if w_edge >= l_first:
        if w_edge >= l_mid and tm.size and dm[0] < 0:
            raise MeasureError(f"slew: reversed edge: a {word} edge was asked for at "
                               f"{t_edge:.6g} s, but the waveform goes the other way")
        raise MeasureError(
            f"slew: at t_edge {t_edge:.6g} s the waveform ({np.interp(t_edge, t, v):.4g} V) is "
            f"already past the {p_first} level ({abs(l_first):.4g} V) of a {word} edge: the edge "
            f"began before t_edge or is not {word}")
    t2, d2 = crossings(t, w, l_second, t_edge, t_end)
    up2 = t2[d2 > 0]
    if up2.size == 0:
        if tm.size and dm[0] < 0:
            raise MeasureError(f"slew: reversed edge: a {word} edge was asked for at "
                               f"{t_edge:.6g} s, but the waveform goes the other way")
        raise MeasureError(f"slew: the {word} edge at {t_edge:.6g} s does not cross the "
                           f"{p_second} level ({abs(l_second):.4g} V) within one UI "
                           f"({ui:.6g} s){end_note}")
    t_2 = float(up2[0])
    t1, d1 = crossings(t, w, l_first, t_edge, t_2)
    if t1.size != 1 or d1[0] < 0:
        raise MeasureError(f"slew: the {word} edge at {t_edge:.6g} s is not monotonic: it crosses "
                           f"the {p_first} level {t1.size} times before reaching {p_second}")
    dt = t_2 - float(t1[0])
    if dt <= 0:
        raise MeasureError(f"slew: the {word} edge at {t_edge:.6g} s crosses {p_first} and "
                           f"{p_second} at the same instant (step edge)")
    return 0.6 * swing / dt * 1e-9


def duty(t, v, t_start, t_stop, vmid):
    """Duty cycle of a 1010... section in [t_start, t_stop], in percent.

    Crossings of vmid; whole periods from the first rising crossing to the last: the sum of the high
    times over the sum of the periods. Refused: a window outside the waveform, fewer than 2 whole
    periods, and irregular crossings (a period or a high time more than DUTY_SPREAD of the median
    period away from the median: a glitch or a section that is not 1010).
    """
    t, v = _waveform(t, v)
    t_start, t_stop = _number(t_start, "t_start"), _number(t_stop, "t_stop")
    vmid = _number(vmid, "vmid")
    if not t_start < t_stop:
        raise MeasureError(f"duty: t_start {t_start:.6g} s must be before t_stop {t_stop:.6g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"duty: the window [{t_start:.6g}, {t_stop:.6g}] s is outside the "
                           f"waveform [{t[0]:.6g}, {t[-1]:.6g}] s")
    tc, dc = crossings(t, v, vmid, t_start, t_stop)
    rises = np.nonzero(dc > 0)[0]
    if rises.size < 3:
        raise MeasureError(f"duty: fewer than 2 whole periods in [{t_start:.6g}, {t_stop:.6g}] s "
                           f"({max(rises.size - 1, 0)} between rising crossings of "
                           f"{vmid:.4g} V)")
    tc, dc = tc[rises[0]:rises[-1] + 1], dc[rises[0]:rises[-1] + 1]
    r = tc[dc > 0]
    f = tc[dc < 0]
    # Crossings of a continuous waveform alternate, so each period holds exactly one fall.
    periods = np.diff(r)
    highs = f - r[:-1]
    pm, hm = np.median(periods), np.median(highs)
    worst_p = np.max(np.abs(periods - pm)) / pm
    worst_h = np.max(np.abs(highs - hm)) / pm
    if worst_p > DUTY_SPREAD or worst_h > DUTY_SPREAD:
        raise MeasureError(
            f"duty: irregular crossings of {vmid:.4g} V in [{t_start:.6g}, {t_stop:.6g}] s: "
            f"periods {periods.min():.4g}..{periods.max():.4g} s, high times "
            f"{highs.min():.4g}..{highs.max():.4g} s (spread over {DUTY_SPREAD:.0%} of the median "
            f"period): a glitch, noise at the crossing, or not a 1010 section")
    return float(highs.sum() / (r[-1] - r[0]) * 100.0)


# ---------------------------------------------------------------------------------------------
# Static and integral figures

def impedance(v_pad, i_pad):
    """V / I of a driver or termination, in ohm.

    v_pad is the voltage across the device under test (e.g. VDDQ - Vpad for a pull-up), i_pad the
    current through it in the same sense, so both have one sign. Refused: a current that is zero,
    NaN or inf, of the other sign than the voltage (a probe or sign-convention error), a voltage that
    is zero, NaN or inf.
    """
    v = _number(v_pad, "impedance: v_pad")
    try:
        i = _number(i_pad, "impedance: i_pad")
    except MeasureError as e:
        raise MeasureError(f"{e}: the current must be a finite number") from None
    if i == 0:
        raise MeasureError("impedance: the current is zero (open device or wrong probe)")
    if v == 0:
        raise MeasureError("impedance: the voltage across the device is zero (the pad is not "
                           "held away from the rail)")
    if (v > 0) != (i > 0):
        raise MeasureError(f"impedance: the current {i:.6g} A and the voltage {v:.6g} V have "
                           f"opposite signs (sign convention of the probe?)")
    return v / i


def energy(t, v, i, t_start, t_stop, nbits):
    """Energy delivered by a supply source over [t_start, t_stop], per bit, in J.

    The integral of -v*i (ngspice gives a source's current flowing into its + terminal, so a
    source that delivers power has i < 0), trapezoidal over the samples, with v and i interpolated
    at the window's ends, divided by nbits. v may be one number (a DC source) or an array like i.
    A source that absorbs energy over the window gives a negative result. Refused: t_start >=
    t_stop, a window outside the waveform, nbits not a positive integer.
    """
    t, i = _waveform(t, i, "i")
    if np.ndim(v) == 0:
        v = np.full_like(t, _number(v, "energy: v"))
    else:
        _, v = _waveform(t, v)
    t_start, t_stop = _number(t_start, "t_start"), _number(t_stop, "t_stop")
    if isinstance(nbits, bool) or not isinstance(nbits, (int, np.integer)) or nbits <= 0:
        raise MeasureError(f"energy: nbits must be a positive integer, got {nbits!r}")
    if not t_start < t_stop:
        raise MeasureError(f"energy: t_start {t_start:.6g} s must be before t_stop "
                           f"{t_stop:.6g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"energy: the window [{t_start:.6g}, {t_stop:.6g}] s is outside the "
                           f"waveform [{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[inside], [t_stop]))
    p = -np.interp(tt, t, v) * np.interp(tt, t, i)
    return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tt)) / int(nbits))
