"""The seven-bit ZQ trim: the logic's search against the model's at every resistor case, and the
step of the measured legs at every corner (design review X1 and X11)."""
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.params import ZQ_CODES, load_params  # noqa: E402
from model.zq import ZqPin  # noqa: E402

PARAMS = os.path.join(ROOT, "model", "params")
TB = os.path.join(ROOT, "tests", "cases", "zq_trim", "tb_zq.sv")
RESISTORS = (228.0, 232.0, 236.0, 237.0, 240.0, 244.0, 248.0, 252.0)
STEP_LIMIT_PCT = 1.75
_RESULT = re.compile(r"^zq: trips (\d+) (\d+) (\d+) (\d+) codes (\d+) (\d+) errors ([01])([01])([01])$",
                     re.M)


def reset_bound():
    """The spread bound the registers load at reset (rtl/dq_regs.sv)."""
    with open(os.path.join(ROOT, "rtl", "dq_regs.sv")) as f:
        m = re.search(r"zq_bound\s*<=\s*4'd(\d+);", f.read())
    assert m, "rtl/dq_regs.sv: no reset value of zq_bound"
    return int(m.group(1))


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH: the logic's search cannot be run")
    out = tmp_path_factory.mktemp("zq_trim") / "tb_zq.vvp"
    sources = [os.path.join(ROOT, "rtl", f) for f in ("dq_pkg.sv", "dq_zq.sv")]
    r = subprocess.run(["iverilog", "-g2012", "-o", str(out), "-s", "tb_zq", *sources, TB],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    return out


def write_table(pin, path):
    """The comparator's decision at every probe of both searches, as the testbench reads them."""
    with open(f"{path}.pu", "w") as f:
        for swap in (0, 1):
            f.writelines(f"{pin.cmp(0, swap, code, 0)}\n" for code in range(ZQ_CODES))
    with open(f"{path}.pd", "w") as f:
        for swap in (0, 1):
            for pu in range(ZQ_CODES):
                f.writelines(f"{pin.cmp(1, swap, pu, code)}\n" for code in range(ZQ_CODES))


def logic_search(image, pin, folder, bound):
    table = folder / "decisions"
    write_table(pin, str(table))
    r = subprocess.run(["vvp", "-n", str(image), f"+table={table}", f"+bound={bound}"],
                       capture_output=True, text=True, timeout=120)
    m = _RESULT.search(r.stdout)
    assert m, f"no result from the testbench: {r.stdout[-500:]}{r.stderr[-500:]}"
    v = [int(x) for x in m.groups()]
    return {"pu_trip": v[0:2], "pd_trip": v[2:4], "zpu": v[4], "zpd": v[5],
            "errors": {"pu_rail": v[6], "pd_rail": v[7], "spread": v[8]}}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_logic_codes_equal_the_model_codes_at_every_resistor(image, tmp_path, corner):
    zq = load_params(os.path.join(PARAMS, f"{corner}.json"))["zq"]
    bound = reset_bound()
    for ohm in RESISTORS:
        pin = ZqPin(zq, ohm)
        model = pin.calibrate()
        got = logic_search(image, pin, tmp_path, bound)
        assert not any(got["errors"].values()), f"{corner} at {ohm} ohm: {got}"
        for key in ("pu_trip", "pd_trip", "zpu", "zpd"):
            assert got[key] == model[key], f"{corner} at {ohm} ohm: {key} {got[key]} != {model[key]}"
        for trips in (model["pu_trip"], model["pd_trip"]):
            assert abs(trips[0] - trips[1]) <= 2 * bound, f"{corner} at {ohm} ohm: spread {trips}"


@pytest.mark.parametrize("ohm, rail", [(math.inf, 0), (0.0, ZQ_CODES)])
def test_open_and_shorted_pins_rail_on_the_end_code(image, tmp_path, ohm, rail):
    zq = load_params(os.path.join(PARAMS, "tt.json"))["zq"]
    pin = ZqPin(zq, ohm)
    got = logic_search(image, pin, tmp_path, reset_bound())
    assert got["pu_trip"] == [rail, rail] == pin.calibrate()["pu_trip"]
    assert got["errors"]["pu_rail"] == 1
    with open(os.path.join(ROOT, "rtl", "dq_pkg.sv")) as f:
        text = f.read()
    typical = [int(re.search(rf"{name}\s*=\s*7'd(\d+)", text).group(1)) for name in ("ZPU_TYP", "ZPD_TYP")]
    assert [got["zpu"], got["zpd"]] == typical


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_step_of_the_measured_legs(corner):
    """The replica leg at every code, from the comparator tables (the pad at either threshold)."""
    params = load_params(os.path.join(PARAMS, f"{corner}.json"))
    zq, vdd = params["zq"], params["vdd"]
    for swap, v in enumerate(zq["cmp_v"]):
        for name, ohms in (("pull-up", [(vdd - v) / i for i in zq["leg_pu_i"][swap]]),
                           ("pull-down", [v / i for i in zq["leg_pd_i"][swap]])):
            assert len(ohms) == ZQ_CODES
            assert all(b < a for a, b in zip(ohms, ohms[1:])), f"{corner} {name}: not monotonic"
            steps = [100 * (a - b) / a for a, b in zip(ohms, ohms[1:])]
            assert max(steps) <= STEP_LIMIT_PCT, \
                f"{corner} {name}: largest step {max(steps):.2f} % at code {steps.index(max(steps))}"
