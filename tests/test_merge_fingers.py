# ==============================================================================
# test_merge_fingers.py : the merged netlist keeps every device and capacitance
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def merged():
    return merge_fingers.merge(CASE.read_text().splitlines())


def instances(lines, prefix):
    return [line.split() for line in lines if line.startswith(prefix)]


def test_fingers_in_either_orientation_become_one_device():
    mos = instances(merged(), "XM")
    sizes = sorted((dict(w.split("=") for w in d[6:])["w"], d) for d in mos)
    assert len(mos) == 2                       # w=2 fingers and the w=1 one
    wide = [d for w, d in sizes if w == "2"][0]
    p = dict(w.split("=") for w in wide[6:])
    assert p["m"] == "3"
    assert p["mult"] == "3"                    # mismatch of the total area
    # outp holds 0.58 + 0.58 + 0.58 um2 of diffusion, tail 1.16 + 0.58 + 0.58
    areas = {wide[1]: float(p["ad"]) * 3, wide[3]: float(p["as"]) * 3}
    assert areas["outp"] == pytest.approx(1.74)
    assert areas["tail"] == pytest.approx(2.32)


def test_shorted_dummies_go_and_mim_units_merge():
    lines = merged()
    assert not [d for d in instances(lines, "XM") if d[1] == d[2] == d[3] == d[4]]
    mim = instances(lines, "XC")
    assert len(mim) == 1 and mim[0][1:3] == ["outp", "vss"] and mim[0][-2:] == ["mf=2", "m=2"]


def test_resistors_stay_and_their_dummies_go():
    assert instances(merged(), "XR") == [
        ["XR0", "tail", "vss", "vss", "sky130_fd_pr__res_high_po_0p35", "l=30"]]


def test_wiring_capacitance_is_summed_per_pair():
    caps = {tuple(d[1:3]): float(d[3]) for d in instances(merged(), "Cw")}
    assert caps == {("outp", "vss"): pytest.approx(3e-15), ("inp", "tail"): pytest.approx(3e-15)}


def test_unknown_line_fails():
    with pytest.raises(SystemExit):
        merge_fingers.merge([".subckt a x", "R1 x y 1k", ".ends"])
