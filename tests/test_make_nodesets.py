"""Tests of the nodeset generator's fit and renaming with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import make_nodesets  # noqa: E402


def corner(name, process, vdd, res, crossing=False):
    return {"name": name, "process": process, "vdd": vdd, "temp": 27, "res": res, "cap": res,
            "crossing": crossing}


CORNERS = [corner("tt", "tt", 3.3, "typ"), corner("low", "tt", 3.2, "typ"), corner("high", "tt", 3.4, "typ"),
           corner("ss", "ss", 3.0, "wcs"), corner("ff", "ff", 3.6, "bcs"),
           corner("cross1", "ss", 3.6, "bcs", True), corner("cross2", "ff", 3.0, "wcs", True)]


def test_fit_recovers_a_known_node():
    # a node that is exactly 1.4 - 0.4 dv + 0.05 dv^2 + 0.03 process - 0.02 passives
    def level(c):
        dv = c["vdd"] - 3.3
        return 1.4 - 0.4 * dv + 0.05 * dv * dv + 0.03 * make_nodesets.PROCESS[c["process"]] \
            - 0.02 * make_nodesets.PASSIVES[c["res"]]
    points = [(c, {"node": level(c)}) for c in CORNERS]
    weights = [1.0 if c["crossing"] else 1e4 for c in CORNERS]
    assert make_nodesets.fit(points, weights)["node"] == pytest.approx([1.4, -0.4, 0.05, 0.03, -0.02], abs=1e-9)


def test_weights_hold_the_locked_corners():
    # a crossing that lies 0.1 V off the fit moves the locked corners by under 1 mV
    points = [(c, {"node": 1.0 + (0.1 if c["name"] == "cross1" else 0.0)}) for c in CORNERS]
    weights = [1.0 if c["crossing"] else 1e4 for c in CORNERS]
    coefficients = make_nodesets.fit(points, weights)["node"]
    for c in CORNERS[:5]:
        value = sum(k * x for k, x in zip(coefficients, make_nodesets.coordinates(c)))
        assert value == pytest.approx(1.0, abs=1e-3)


def test_too_few_corners_fail():
    with pytest.raises(RuntimeError):
        make_nodesets.fit([(c, {"node": 1.0}) for c in CORNERS[:3]], [1.0] * 3)


def test_rename_keeps_the_channel_and_only_mapped_pins():
    text = ".param nodeset_process = {1}\n.nodeset v(xdut.vcm_out)={1.44}\n.nodeset v(iref)={1.43}\n.nodeset v(inp)=-0.05\n"
    renamed = make_nodesets.rename(text, "xtop.xch0", {"iref": "afe_iref"})
    assert renamed.splitlines() == [".param nodeset_process = {1}", ".nodeset v(xtop.xch0.vcm_out)={1.44}",
                                    ".nodeset v(afe_iref)={1.43}"]


def test_codes_become_numbers():
    text = "{1 + (0.05)*(bit(tcode, 8) - 1) + (0.007)*(bit(tcode, 1) - 0) + (0.01)*(bit(ccode, 4) - 0)}"
    assert make_nodesets.numeric_codes(text, 5, 12) == "{1 + (0.05)*(0 - 1) + (0.007)*(1 - 0) + (0.01)*(1 - 0)}"


def test_schematic_names_take_the_extracted_expressions():
    text = (".nodeset v(xdut.xpre.xcore.tail)=2.1\n"
            ".nodeset v(xdut.xpre.xcore_tail)={2.1 + 0.9*(vdd - 3.3)}\n"
            ".nodeset v(xdut.xpre.xcore.m1.inner)=0.5\n")
    assert make_nodesets.schematic_names(text).splitlines() == [
        ".nodeset v(xdut.xpre.xcore.tail)={2.1 + 0.9*(vdd - 3.3)}", ".nodeset v(xdut.xpre.xcore.m1.inner)=0.5"]
