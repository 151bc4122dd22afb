# ==============================================================================
# test_extracted_loads.py : wiring capacitance read from an extraction
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import extracted_loads  # noqa: E402

CASE = (pathlib.Path(__file__).parent / "cases" / "extracted_integrator.spice").read_text()
PORTS = {"inp": "sum_n", "inn": "sum_p", "outp": "outp", "outn": "outn"}


def loads():
    return extracted_loads.outside_loads(CASE, "integrator", "amp", "xamp_", PORTS,
                                         ("sum_p", "sum_n", "outp", "outn"))


def test_child_share_is_taken_off():
    # sum_p to vss: 40 fF in the parent, of which 10 fF lie inside the amplifier
    assert loads()[("sum_p", "vss")] == pytest.approx(30e-15)
    # outn to vss is wholly the parent's own wiring
    assert loads()[("outn", "vss")] == pytest.approx(120e-15)


def test_coupling_and_inner_nets():
    result = loads()
    # the plate coupling in parallel with Ci1 stays as a pair of its own
    assert result[("outp", "sum_p")] == pytest.approx(380e-15)
    assert not any(net.startswith("xamp_") for pair in result for net in pair)
    # pairs that hold none of the four nets are left out
    assert ("top_p", "vss") not in result


def test_continuation_and_sum_of_repeats():
    caps = extracted_loads.capacitors(CASE, "integrator")
    assert caps[("outp", "sum_p")] == pytest.approx(380e-15)


def test_missing_cell_or_net_fails():
    with pytest.raises(ValueError):
        extracted_loads.capacitors(CASE, "nothing")
    with pytest.raises(ValueError):
        extracted_loads.outside_loads(CASE, "integrator", "amp", "xamp_", PORTS, ("sum_p", "absent"))


def test_garbled_capacitor_fails():
    garbled = CASE.replace("Cw9 outn vss 1.2e-13", "Cw9 outn vss twelve")
    with pytest.raises(ValueError):
        extracted_loads.capacitors(garbled, "integrator")


def test_values_with_scale_suffixes():
    suffixed = CASE.replace("Cw9 outn vss 1.2e-13", "Cw9 outn vss 0.12p")
    assert extracted_loads.capacitors(suffixed, "integrator") == pytest.approx(extracted_loads.capacitors(CASE, "integrator"))
    assert extracted_loads.value("2.5MEG") == pytest.approx(2.5e6)
    with pytest.raises(ValueError, match="unreadable value"):
        extracted_loads.value("0.3pp")
