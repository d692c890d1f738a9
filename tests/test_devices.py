"""The specification's device set in every block, and no controlled source in the transistor lane.

The design review of the receive side (W11, W12) found an rvt and slvt slicer and an ideal amplifier
on the lane's dummy slicers; these tests read the block netlists and the lane deck as written.
"""
import glob
import os
import re
import sys
import types

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches import lane  # noqa: E402

BLOCK_FILES = sorted(glob.glob(os.path.join(ROOT, "blocks", "*.sp")))
DEVICES = {"nmos_lvt", "pmos_lvt"}
# SPICE element letters of sources controlled by another voltage or current, or by an expression.
CONTROLLED = re.compile(r"^\s*[BbEeFfGgHh]\w*\s")
CODES = {"zpu": 26, "zpd": 27, "vgp": [1, 0, 0], "vgn": [1, 0, 0], "vref": 36, "dqsdly": 32}


def device_models(text):
    """Model names of the N and P device lines (ASAP7's FinFETs are instanced as N... and P...)."""
    found = []
    for line in text.splitlines():
        line = line.split("$")[0]
        if re.match(r"^\s*[NnPp]\w*\s", line):
            words = line.split()
            models = [w for w in words[1:] if re.match(r"^[np]mos_\w+$", w)]
            assert len(models) == 1, f"device line without one model name: {line.strip()}"
            found.append(models[0])
    return found


def test_there_are_block_netlists():
    names = {os.path.basename(f) for f in BLOCK_FILES}
    assert {"slicer.sp", "dqsdly.sp", "dqsrx.sp", "drvleg.sp", "predrv.sp", "ser4.sp"} <= names
    for name in ("slicer.sp", "dqsdly.sp", "dqsrx.sp"):
        assert device_models(open(os.path.join(ROOT, "blocks", name)).read()), name


def test_every_block_holds_only_lvt_devices():
    for path in BLOCK_FILES:
        models = device_models(open(path).read())
        assert set(models) <= DEVICES, f"{path}: {sorted(set(models) - DEVICES)}"


def test_no_block_holds_a_controlled_source():
    for path in BLOCK_FILES:
        bad = [line for line in open(path).read().splitlines() if CONTROLLED.match(line)]
        assert not bad, f"{path}: {bad[:3]}"


def test_device_reader_sees_another_flavour():
    assert device_models("Nx d g s b nmos_rvt l=20n nfin=2\nPy d g s b pmos_slvt l=20n nfin=2") == \
        ["nmos_rvt", "pmos_slvt"]


@pytest.mark.parametrize("half", [False, True])
def test_transistor_lane_deck_holds_no_controlled_source(tmp_path, half):
    # The deck reads the kit flop from the cell netlist to write the dummy capture flops times seven.
    cells = tmp_path / "cells.spice"
    cells.write_text(f".subckt {lane.FLOP} VSS VDD CLK D QN\nNM0 QN D VSS VSS nmos_lvt l=20n nfin=1\n.ends\n")
    args = types.SimpleNamespace(header="header.spice", netlist=str(cells), vdd=0.7, bits=127,
                                 tstep=1e-12, tmax=1e-12, half=half)
    bits = lane.bits_pattern(args.bits)
    text, _ = lane.deck(args, bits, 20e-9, (), CODES, "0 0.7 1e-9 0.7")
    lines = text.split(".control")[0].splitlines()   # the circuit, ahead of the commands
    assert any(line.startswith("xdum0 ") for line in lines)   # the dummy slicers are in it
    assert any(line.startswith("xcapd0 ") and line.endswith(f"{lane.FLOP}_x7") for line in lines)
    bad = [line for line in lines if CONTROLLED.match(line)]
    assert not bad, bad[:3]
    assert not any("behav" in line for line in lines)
