"""drvleg with m = n against n legs on the same nets: pad delays and supply charge."""
import os
import shutil

import pytest

from spice_measures import PDK, measures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = "0 vdd vdd 0 vdd 0 vdd lo hi hi lo lo hi lo"   # zpub0..6 for zpu = 41, zpd0..6 for zpd = 38

# ---- DRIVE CASES
# As in drv: the gates switch together and the pad drives a 60 ohm line termination. As in odt: the
# pull-up is held on and the pad is driven from outside through the channel's 45 ohm.
DRIVER = """vg src 0 pulse(0.7 0 100p 20p 20p 480p 1000p)
rg src g 100
rt pad vt {r_load}
vt vt 0 0.35
"""
TERMINATION = """vg g 0 0
vs src 0 pulse(0 0.7 100p 20p 20p 480p 1000p)
rs src pad 45
"""


def run_legs(tmp_path, tag, case, legs, n):
    load = 60.0 / n
    gn = "g" if case == "driver" else "lo"
    mid = 0.35 if case == "driver" else 0.5   # the pad's mid-swing
    codes = CODES if case == "driver" else CODES.replace("lo hi hi lo lo hi lo", "lo lo lo lo lo lo lo")
    deck = f"""* drvleg {tag}
.include {PDK}/asap7/models/ngspice/7nm_TT.pm
.include {ROOT}/blocks/drvleg.sp
.param rscale=1.0 cscale=1.0 wload=0.15f
.param r_load={load}
.temp 25
vdd vdd 0 0.7
vhi hi 0 0.7
vlo lo 0 0
{(DRIVER if case == "driver" else TERMINATION)}
{legs.format(gn=gn, codes=codes)}
.control
tran 1p 1.2n
meas tran charge integ i(vdd) from=0 to=1.2n
meas tran pad_first trig v(src) val=0.35 cross=1 targ v(pad) val={mid} cross=1
meas tran pad_second trig v(src) val=0.35 cross=2 targ v(pad) val={mid} cross=2
meas tran pad_mean avg v(pad) from=0 to=1.2n
.endc
.end
"""
    return measures(tmp_path, tag, deck, ("charge", "pad_first", "pad_second", "pad_mean"))


@pytest.mark.parametrize("case,n", [("driver", 2), ("termination", 4)])
def test_leg_times_n_against_n_legs(tmp_path, case, n):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the multiplied leg cannot be checked")
    leg = "x{k} g {gn} {codes} pad vdd 0 drvleg"
    copies = "\n".join(leg.format(k=k, gn="{gn}", codes="{codes}") for k in range(n))
    many = run_legs(tmp_path, f"copies{n}", case, copies, n)
    one = run_legs(tmp_path, f"times{n}", case, leg.format(k=0, gn="{gn}", codes="{codes}") + f" m={n}", n)
    assert one["charge"] == pytest.approx(many["charge"], rel=1e-3)
    for edge in ("pad_first", "pad_second"):
        assert one[edge] == pytest.approx(many[edge], abs=0.1e-12)
    assert one["pad_mean"] == pytest.approx(many["pad_mean"], abs=0.1e-3)
    # One leg alone is weaker: the check can tell one leg from n.
    single = run_legs(tmp_path, "single", case, leg.format(k=0, gn="{gn}", codes="{codes}"), n)
    assert abs(single["charge"]) < 0.75 * abs(many["charge"])
