# ==============================================================================
# test_noise_devices.py : noise shares of the noise bench by device group
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import noise_devices  # noqa: E402

FLAT = """\
.subckt integrator1 vdd vss sum_p sum_n outp outn cmc vbp vbpc vbnc
XM2 vss cmc xota_fn vss sky130_fd_pr__nfet_01v8 w=6 l=10
XM24 xota_fn sum_n xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=5 l=2
XM6 vdd vbp xota_sn vdd sky130_fd_pr__pfet_01v8 w=12 l=6
XM9 outn vbnc xota_fn vss sky130_fd_pr__nfet_01v8 w=2 l=2
XM12 vdd vbp xota_t1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2
XR0 xota_dn vss vss sky130_fd_pr__res_high_po_0p35 l=20
XM31 sum_n p2 top_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
"""

SUMMARY = """\
onoise_total = 1.000000e-05
onoise_total.m.xint1.xm2.msky130_fd_pr__nfet_01v8 = 6.000000e-06
onoise_total.m.xint1.xm2.msky130_fd_pr__nfet_01v8.id = 5.000000e-06
onoise_total.m.xint1.xm24.msky130_fd_pr__pfet_01v8_lvt = 5.000000e-06
onoise_total.m.xint1.xm6.msky130_fd_pr__pfet_01v8 = 3.000000e-06
onoise_total.m.xint1.xm9.msky130_fd_pr__nfet_01v8 = 1.000000e-06
onoise_total.m.xint1.xm12.msky130_fd_pr__pfet_01v8 = 1.000000e-06
onoise_total_r.xint1.xr0.xr.rbody = 3.000000e-06
onoise_total_r.xint1.xr0.xr.rbody_thermal = 3.000000e-06
onoise_total.m.xint1.xm31.msky130_fd_pr__nfet_01v8_lvt = 1.000000e-06
onoise_total.m.xbias.xmn1.msky130_fd_pr__nfet_01v8 = 1.000000e-06
"""


def test_groups_of_the_flat_extraction(tmp_path):
    (tmp_path / "summary.txt").write_text(SUMMARY)
    shares = noise_devices.shares(tmp_path / "summary.txt", FLAT)
    assert shares == pytest.approx({"pair": 25, "sinks": 36, "resistors": 9, "sources": 9,
                                    "cascodes": 1, "tail": 1, "network": 1, "bias": 1})


def test_groups_of_the_schematic(tmp_path):
    netlist = FLAT.replace("XM2 vss cmc xota_fn", "xota vdd vss sum_n sum_p outp outn cmc vbp vbpc vbnc ota1\nXMX") + """\
.subckt ota1 vdd vss inp inn outp outn cmc vbp vbpc vbnc
XMN1 fn cmc dn vss sky130_fd_pr__nfet_01v8 L=10 W=66 nf=11
XRN1 vss dn vss sky130_fd_pr__res_high_po W=0.35 L=20
.ends
"""
    summary = SUMMARY.replace("xint1.xm2.", "xint1.xota.xmn1.").replace("xint1.xr0.", "xint1.xota.xrn1.")
    (tmp_path / "summary.txt").write_text(summary)
    shares = noise_devices.shares(tmp_path / "summary.txt", netlist)
    assert shares["sinks"] == pytest.approx(36) and shares["resistors"] == pytest.approx(9)


def test_unknown_instance_and_empty_summary_fail(tmp_path):
    (tmp_path / "summary.txt").write_text(SUMMARY.replace("xint1.xm6.", "xint1.xm99."))
    with pytest.raises(noise_devices.ReadError, match="xm99"):
        noise_devices.shares(tmp_path / "summary.txt", FLAT)
    (tmp_path / "summary.txt").write_text("onoise_total = 1e-5\n")
    with pytest.raises(noise_devices.ReadError, match="no device parts"):
        noise_devices.shares(tmp_path / "summary.txt", FLAT)
