"""The quiet bench's deck as its script writes it, and its capture flops times 8 against 8 copies."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
from benches import dqsdly_quiet as bench  # noqa: E402
from benches.kitcell import multiplied  # noqa: E402
from benches.spice_run import BenchError  # noqa: E402
from test_kitcell import FLOP, kit_cell_as_simulated, run_flops  # noqa: E402


def test_deck_has_the_flops_times_8_the_code_and_absolute_includes():
    kit = kit_cell_as_simulated()
    with open(bench.TEMPLATE) as f:
        template = f.read()
    text = bench.deck(template, "/h/header.sp", kit, "/h/cells.spice", 25)
    lines = text.splitlines()
    assert lines[0] == template.splitlines()[0]
    assert lines[1:3] == [".include /h/header.sp", ".include /h/cells.spice"]
    assert ".param zpu_code=25" in lines and ".param zpu_code=-1" not in lines
    with pytest.raises(BenchError, match="zpu_code"):
        bench.deck(template.replace(".param zpu_code=-1", ""), "/h/header.sp", kit, "/h/c.sp", 25)
    assert f".subckt {FLOP}_x8 " in text
    flops = [line for line in lines if line.startswith("x") and f" {FLOP}" in line]
    assert [line.split()[:6] for line in flops] == [
        ["xcr", "0", "vcap", "out_r", "lo", "qnr"], ["xcf", "0", "vcap", "out_f", "lo", "qnf"]]
    assert all(line.split()[6] == f"{FLOP}_x8" for line in flops)
    for line in lines:
        if line.startswith(".include") and line not in lines[1:3]:
            assert os.path.isfile(line.split()[1]), line
    assert text.index(f"echo {bench.END_MARK}") < text.index(".endc")
    assert text.count(bench.END_MARK) == 1


def test_zq_deck_and_code():
    with open(bench.ZQ_TEMPLATE) as f:
        text = bench.zq_deck(f.read(), "/h/header.sp", "/h/cells.spice")
    assert text.splitlines()[1:3] == [".include /h/header.sp", ".include /h/cells.spice"]
    assert f"echo {bench.END_MARK}\n.endc" in text
    assert bench.zq_code("quiet_zpu_code = 25\nquiet_rtt_ohm = 60.13\n") == (25, 60.13)
    for bad in ("quiet_zpu_code = -1\nquiet_rtt_ohm = -1\n", "quiet_zpu_code = 128\nquiet_rtt_ohm = 9\n",
                "quiet_rtt_ohm = 60.1\n"):
        with pytest.raises(BenchError):
            bench.zq_code(bad)


def test_figures_must_all_be_there_once():
    log = "\n".join(f"{name} = 1.5" for name in bench.FIGURES) + "\nquiet_n = 3\n"
    assert bench.figures(log)["quiet_n"] == 3
    with pytest.raises(BenchError, match="quiet_glitch_mv"):
        bench.figures(log.replace("quiet_glitch_mv", "glitch"))
    with pytest.raises(BenchError, match="twice"):
        bench.figures(log + "quiet_swing_pct = 99\n")


def test_flop_times_8_against_8_copies_with_their_own_qn(tmp_path):
    # The bench's capture flops share CLK, D and the supplies, and each QN is an unloaded net of
    # its own. The first copy's QN is the one measured.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the multiplied flop cannot be checked")
    kit = kit_cell_as_simulated()
    name, times_8 = multiplied(kit, FLOP, bench.FLOPS_A_PHASE)
    copies = "\n".join(f"x{k} 0 vdd clk d qn{'' if k == 0 else k} {FLOP}"
                       for k in range(bench.FLOPS_A_PHASE))
    many = run_flops(tmp_path, "copies", kit, copies)
    one = run_flops(tmp_path, "multiplied", kit + "\n" + times_8, f"x0 0 vdd clk d qn {name}")
    assert one["charge"] == pytest.approx(many["charge"], rel=1e-3)
    assert one["clk_to_qn"] == pytest.approx(many["clk_to_qn"], abs=0.1e-12)
    assert one["clk_delay"] == pytest.approx(many["clk_delay"], abs=0.1e-12)
    # One flop alone loads the clock far less: the check can tell one copy from 8.
    single = run_flops(tmp_path, "single", kit, f"x0 0 vdd clk d qn {FLOP}")
    assert abs(single["charge"]) < 0.5 * abs(many["charge"])
    assert single["clk_delay"] < 0.5 * many["clk_delay"]
