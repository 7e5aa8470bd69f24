from pathlib import Path
from types import SimpleNamespace

import pytest

from bigslope import corners
from bigslope.corners import CornerError

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

CASES = Path(__file__).resolve().parent / "cases"
FAST = (CASES / "header_fast.spice").read_text()
SLOW = (CASES / "header_slow.spice").read_text()

TYPICAL_ROW = {"name": "typical", "process": "tt", "vdd": 1.2, "temp": 25, "res": "typ", "cap": "typ",
               "hbt": "typ", "params": {"vddq": 0.4}}


def test_fast_header_becomes_the_slow_one():
    assert corners.rewrite_header(FAST, corners.corner_row("slow")) == SLOW


def test_slow_header_becomes_the_fast_one():
    assert corners.rewrite_header(SLOW, corners.corner_row("fast")) == FAST


def test_typical_takes_typ_sections():
    text = corners.rewrite_header(FAST, TYPICAL_ROW)
    assert "mos_tt" in text and "dio_tt" in text and "res_typ" in text and "hbt_typ" in text
    assert ".temp 25\n" in text and ".param vdd=1.2\n" in text and ".param vddq=0.4\n" in text
    assert "_ff" not in text and "bcs" not in text


def test_the_corner_comes_from_the_locked_table():
    row = corners.corner_row("slow")
    assert (row["process"], row["vdd"], row["temp"], row["res"], row["cap"], row["hbt"]) == \
        ("ss", 1.14, 105, "wcs", "wcs", "wcs")
    assert row["params"]["vddq"] == 0.38


def limits_file(tmp_path, body):
    path = tmp_path / "limits.toml"
    path.write_text(body)
    return path


@pytest.mark.parametrize("body", [
    '[[corner]]\nname = "slow"\nprocess = "xs"\nvdd = 1.14\ntemp = 105\nparams = { vddq = 0.38 }\n',
    '[[corner]]\nname = "slow"\nprocess = "sf"\nvdd = 1.14\ntemp = 105\nparams = { vddq = 0.38 }\n',
    '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.14\ntemp = 105\nres = "hot"\nparams = { vddq = 0.38 }\n',
    '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.14\ntemp = 105\n',
    '[[corner]]\nname = "slow"\nprocess = "ss"\ntemp = 105\nparams = { vddq = 0.38 }\n',
    '[[corner]]\nname = "fast"\nprocess = "ff"\nvdd = 1.26\ntemp = -40\nparams = { vddq = 0.42 }\n',
    '[[corner]\nname = "slow"\n',
])
def test_an_unknown_or_incomplete_corner_fails(tmp_path, body):
    with pytest.raises(CornerError):
        corners.corner_row("slow", limits_file(tmp_path, body))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(CornerError):
        corners.corner_row("slow", tmp_path / "none.toml")


@pytest.mark.parametrize("text", [
    "",
    FAST.replace("* fast\n", ""),
    FAST.replace(".temp -40\n", ""),
    FAST.replace(".temp -40\n", ".temp -40\n.temp 27\n"),
    FAST.replace("mos_ff", "mos_xx"),
    FAST.replace("dio_ff", "diode_ff"),
    FAST.replace("res_bcs", "res_hot"),
    FAST.replace(f".lib {MODELS}/cornerMOSlv.lib mos_ff\n.lib {MODELS}/cornerMOShv.lib mos_ff\n", ""),
    FAST.replace(f"{MODELS}/cornerCAP.lib cap_bcs", f"{MODELS}/cornerCAP.lib"),
    FAST.replace(".param vddq=0.42", ".param vddq"),
    FAST.replace(".param vddq=0.42", ".param vcm=0.2"),
    FAST.replace(".param vddq=0.42\n", ""),
    FAST + "vsup vdd 0 1.26\n",
])
def test_a_garbled_header_fails(text):
    with pytest.raises(CornerError):
        corners.rewrite_header(text, corners.corner_row("slow"))


def test_the_other_corner_writes_its_header_beside_the_run(tmp_path):
    header = tmp_path / "fast.spice"
    header.write_text(FAST)
    base = SimpleNamespace(header=header, netlist=tmp_path / "cells.spice", seed="7")
    corner = corners.TableCorner(base, "slow", tmp_path / "other")
    assert corner.header == tmp_path / "other" / "header.spice"
    assert corner.header.read_text() == SLOW
    assert (corner.name, corner.process, corner.vdd, corner.vddq, corner.temp) == ("slow", "ss", 1.14, 0.38, 105.0)
    assert corner.netlist == base.netlist and corner.seed == "7" and corner.folder == tmp_path / "other"
    assert header.read_text() == FAST
