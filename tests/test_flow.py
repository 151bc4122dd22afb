# ==============================================================================
# test_flow.py : report parsers of the flow bench
# ==============================================================================

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_route_count_is_the_last_pass():
    # the first pass leaves 1 violation, the second none
    assert flow.route_violations(case("flow_route.log")) == 0


def test_route_count_left_by_the_last_pass():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow.route_violations(text) == 3


def test_route_unfinished_or_garbled_fails():
    text = case("flow_route.log")
    with pytest.raises(flow.ReportError):
        flow.route_violations(text.split("[INFO DRT-0198]")[0])
    with pytest.raises(flow.ReportError):
        flow.route_violations(text.replace("Number of violations", "violations"))


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

def test_derate_of_the_flow_sdc():
    assert flow.derate_pct(case("flow_final.sdc")) == pytest.approx(5.0)


def test_derate_takes_the_smallest_in_either_order():
    # net late 1.03 is the least; cell late 1.08 and both early 0.96 are larger
    text = case("flow_split_derate.sdc")
    assert flow.derate_pct(text) == pytest.approx(3.0)
    reversed_text = "\n".join(reversed(text.splitlines()))
    assert flow.derate_pct(reversed_text) == pytest.approx(3.0)


def test_derate_missing_side_fails():
    text = "\n".join(line for line in case("flow_final.sdc").splitlines() if "-late" not in line)
    with pytest.raises(flow.ReportError):
        flow.derate_pct(text)
    text = "\n".join(line for line in case("flow_split_derate.sdc").splitlines()
                     if "-net_delay -early" not in line)
    with pytest.raises(flow.ReportError):
        flow.derate_pct(text)


def test_derate_garbled_or_on_instances_fails():
    text = case("flow_final.sdc")
    with pytest.raises(flow.ReportError):
        flow.derate_pct(text.replace("-late 1.0500", "-late 1.05x"))
    with pytest.raises(flow.ReportError):
        flow.derate_pct(text + "set_timing_derate -late 1.0100 [get_cells {dout$_DFF_NN0_}]\n")


# ------------------------------------------------------------------------------
# Corner slack
# ------------------------------------------------------------------------------

def test_slack_of_each_corner():
    slow, fast = case("flow_timing_slow.log"), case("flow_timing_fast.log")
    assert flow.worst_slack(slow, "max") == pytest.approx(10.3962)
    assert flow.worst_slack(slow, "min") == pytest.approx(0.5788)
    assert flow.worst_slack(fast, "max") == pytest.approx(10.0868)
    assert flow.worst_slack(fast, "min") == pytest.approx(0.1154)


def test_negative_slack_stays_negative():
    text = case("flow_timing_violated.log")
    assert flow.worst_slack(text, "max") == pytest.approx(-1.25)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.0421)


def test_slack_missing_or_garbled_fails():
    text = case("flow_timing_slow.log")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text.replace("worst slack min 0.5788", "worst slack min INF"), "min")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text.split("worst slack")[0], "max")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text + "worst slack max 1.0000\n", "max")


# ------------------------------------------------------------------------------
# Parasitic annotation
# ------------------------------------------------------------------------------

def test_annotated_report_has_no_gaps():
    assert flow.unannotated_drivers(case("flow_timing_slow.log")) == []
    assert flow.annotated_slack(case("flow_timing_fast.log"), "min") == pytest.approx(0.1154)


def test_unannotated_drivers_are_listed():
    # a dummy clock load and the unused output of a tie cell
    pins = flow.unannotated_drivers(case("flow_timing_unannotated.log"))
    assert pins == ["clkload0/Y", r"release_sync\[0\]$_DFF_PN0__1/LO"]


def test_unannotated_drivers_withhold_the_slack():
    text = case("flow_timing_unannotated.log")
    assert flow.worst_slack(text, "max") == pytest.approx(9.6057)
    with pytest.raises(flow.ReportError, match="2 drivers without parasitics"):
        flow.annotated_slack(text, "max")


def test_partly_unannotated_driver_counts():
    text = case("flow_timing_slow.log").replace(
        "Found 0 partially unannotated drivers.\n", "Found 1 partially unannotated drivers.\n _20_/X\n")
    assert flow.unannotated_drivers(text) == ["_20_/X"]
    with pytest.raises(flow.ReportError):
        flow.annotated_slack(text, "min")


def test_annotation_missing_or_garbled_fails():
    text = case("flow_timing_unannotated.log")
    with pytest.raises(flow.ReportError):
        flow.unannotated_drivers(text.replace("Found 2 unannotated drivers.", ""))
    with pytest.raises(flow.ReportError):
        flow.unannotated_drivers(text.replace("Found 2 unannotated", "Found 1 unannotated"))
    with pytest.raises(flow.ReportError):
        flow.unannotated_drivers(case("flow_timing_slow.log").replace("partially ", ""))


def test_unannotated_corner_prints_no_slack(capsys):
    assert not flow.show("setup_slack_slow_ns", lambda text: flow.annotated_slack(text, "max"),
                         CASES / "flow_timing_unannotated.log")
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------

def test_routed_netlist_is_the_simulated_one_and_its_clock_tree():
    assert flow.netlist_differences(case("flow_simulated.v"), case("flow_routed.v")) == []


def test_resized_cell_is_found_in_either_netlist():
    simulated, routed = case("flow_simulated.v"), case("flow_routed.v")
    resized = routed.replace("sky130_fd_sc_hd__nor2_1 _22_", "sky130_fd_sc_hd__nor2_2 _22_")
    assert flow.netlist_differences(simulated, resized) == [
        "n_22_ is sky130_fd_sc_hd__nor2_2, simulated as sky130_fd_sc_hd__nor2_1"]
    assert flow.netlist_differences(resized, routed) == [
        "n_22_ is sky130_fd_sc_hd__nor2_1, simulated as sky130_fd_sc_hd__nor2_2"]


def test_port_buffer_is_found():
    routed = case("flow_routed.v").replace(".Q(dout),", ".Q(net1),").replace(
        "endmodule", " sky130_fd_sc_hd__buf_2 output1 (.A(net1),\n    .X(dout));\nendmodule")
    assert flow.netlist_differences(case("flow_simulated.v"), routed) == [
        "output1 (sky130_fd_sc_hd__buf_2) is added", "n_38_ (sky130_fd_sc_hd__dfrtn_1) is connected otherwise"]


def test_clock_buffer_on_a_data_net_is_found():
    routed = case("flow_routed.v").replace(".D(_03_),", ".D(net1),").replace(
        "endmodule", " sky130_fd_sc_hd__clkbuf_1 hold1 (.A(_03_),\n    .X(net1));\nendmodule")
    differences = flow.netlist_differences(case("flow_simulated.v"), routed)
    assert "hold1 (sky130_fd_sc_hd__clkbuf_1) is added" in differences
    assert len(differences) == 2


def test_swapped_pins_and_dropped_cell_are_found():
    simulated, routed = case("flow_simulated.v"), case("flow_routed.v")
    swapped = routed.replace(".A(_11_),\n    .B(_12_),", ".A(_12_),\n    .B(_11_),")
    assert flow.netlist_differences(simulated, swapped) == ["n_22_ (sky130_fd_sc_hd__nor2_1) is connected otherwise"]
    dropped = re.sub(r" sky130_fd_sc_hd__clkinv_1 _17_ \(.*?\);\n", "", routed, flags=re.S)
    assert flow.netlist_differences(simulated, dropped) == ["n_17_ (sky130_fd_sc_hd__clkinv_1) is missing"]


def test_unreadable_netlist_fails():
    with pytest.raises(flow.ReportError):
        flow.netlist_differences(case("flow_simulated.v"), "")
    with pytest.raises(flow.ReportError):
        flow.netlist_differences(case("flow_simulated.v"), case("flow_routed.v").replace("endmodule", "always @*;\nendmodule"))


def test_corner_libraries_are_not_swapped():
    libraries = flow.corner_libraries(case("flow_report.log"))
    assert [pathlib.Path(path).name for path in libraries["slow"]] == ["sky130_fd_sc_hd__ss_n40C_1v60.lib"]
    assert [pathlib.Path(path).name for path in libraries["fast"]] == ["sky130_fd_sc_hd__ff_100C_1v95.lib"]


def test_corner_libraries_swapped_or_missing_fail():
    text = case("flow_report.log")
    swapped = text.replace("-corner slow", "-corner tmp").replace("-corner fast", "-corner slow") \
                  .replace("-corner tmp", "-corner fast")
    with pytest.raises(flow.ReportError):
        flow.corner_libraries(swapped)
    with pytest.raises(flow.ReportError):
        flow.corner_libraries(text.replace("-corner fast", "-corner typical"))


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figure_printed_only_when_read(tmp_path, capsys):
    assert flow.show("hold_slack_fast_ns", lambda text: flow.worst_slack(text, "min"),
                     CASES / "flow_timing_fast.log")
    assert capsys.readouterr().out == "hold_slack_fast_ns = 0.1154\n"
    assert not flow.show("hold_slack_fast_ns", lambda text: flow.worst_slack(text, "min"),
                         tmp_path / "timing_fast.log")
    assert capsys.readouterr().out == ""
