# ==============================================================================
# test_flow.py : report parsers and guards of the logic flow bench
# ==============================================================================
import importlib.util
import os
import stat

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("logic_flow", os.path.join(ROOT, "flow", "flow.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

FLOW_CASES = os.path.join(CASES, "flow")


def case(name):
    return flow.read_text(os.path.join(FLOW_CASES, name))


# ------------------------------------------------------------------ routing
def test_clean_route_reads_zero():
    assert flow.route_violations(case("route_clean.log"), case("drc_clean.rpt")) == (0, 0, 0)


def test_last_router_count_is_taken():
    assert flow.route_violations(case("route_two.log"), case("drc_two.rpt")) == (2, 0, 0)


def test_last_antenna_check_is_taken():
    assert flow.route_violations(case("route_antenna.log"), case("drc_clean.rpt")) == (0, 1, 0)


def test_router_count_against_its_report_fails():
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.route_violations(case("route_clean.log"), case("drc_two.rpt"))


def test_missing_router_count_fails():
    with pytest.raises(flow.FlowError, match="no detailed-route violation count"):
        flow.route_violations(case("route_no_count.log"), case("drc_clean.rpt"))


def test_garbled_router_count_fails():
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.route_violations(case("route_garbled.log"), case("drc_clean.rpt"))


def test_missing_antenna_count_fails():
    with pytest.raises(flow.FlowError, match="no antenna net count"):
        flow.route_violations(case("route_no_antenna.log"), case("drc_clean.rpt"))


def test_missing_report_fails():
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_text(os.path.join(FLOW_CASES, "5_route_drc.rpt"))


# ------------------------------------------------------------------ timing
def test_timing_is_read():
    timing = flow.parse_timing(case("timing_good.txt"))
    assert timing["setup"] == pytest.approx(0.1234)
    assert timing["hold"] == pytest.approx(0.0567)
    assert timing["armed"] == pytest.approx(0.3871)
    assert timing["arrivals"][(5, 3)] == pytest.approx((0.83, 0.95, 0.40))


@pytest.mark.parametrize("name, message", [
    ("timing_no_hold.txt", "no hold slack"),
    ("timing_garbled.txt", "not a number"),
    ("timing_not_finite.txt", "not finite"),
    ("timing_missing_arrival.txt", "no arrival at capture 9 bit 4"),
    ("timing_short_count.txt", "counted 120"),
    ("timing_no_armed.txt", "no armed to strobe delay"),
])
def test_bad_timing_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_timing(case(name), name)


def test_repeated_arrival_fails():
    text = case("timing_good.txt").replace("captures 128", "arrival 3 3 1.0 1.0 0.4\ncaptures 128")
    with pytest.raises(flow.FlowError, match="printed twice"):
        flow.parse_timing(text)


# ------------------------------------------------------------------ clear bound
def test_allowance_is_read_from_the_constraints():
    assert flow.armed_allowance(flow.read_text(flow.CONSTRAINTS)) > 0


def test_missing_allowance_fails():
    with pytest.raises(flow.FlowError, match="no armed_to_strobe"):
        flow.armed_allowance("set clk_period 1.25\n")


@pytest.mark.parametrize("slow, fast", [(0.60, 0.20), (0.20, 0.60)])
def test_strobe_sooner_than_allowed_fails(slow, fast):
    timing = {"slow": {"armed": slow}, "fast": {"armed": fast}}
    with pytest.raises(flow.FlowError, match="under the 0.25 ns"):
        flow.check_armed(timing, 0.25)


def test_strobe_later_than_allowed_passes():
    flow.check_armed({"slow": {"armed": 0.60}, "fast": {"armed": 0.26}}, 0.25)


# ------------------------------------------------------------------ Gray skew
def even_bus(strobe=0.40):
    return {(index, bit): (0.80, 0.78, strobe) for index in range(16) for bit in range(8)}


def test_skew_of_known_capture():
    spread, index, latest, earliest = flow.gray_skew(
        flow.parse_timing(case("timing_good.txt"))["arrivals"])
    assert spread == pytest.approx(0.25)
    assert (index, latest, earliest) == (5, (3, "fall"), (6, "rise"))


def test_skew_counts_rise_against_fall():
    arrivals = even_bus()
    assert flow.gray_skew(arrivals)[0] == pytest.approx(0.02)


def test_skew_counts_the_strobe_at_each_register():
    # bit 2 of capture 9 sees its strobe 0.1 ns late, so its data reads early
    arrivals = even_bus()
    arrivals[(9, 2)] = (0.80, 0.78, 0.50)
    spread, index, latest, earliest = flow.gray_skew(arrivals)
    assert spread == pytest.approx(0.12)
    assert (index, earliest) == (9, (2, "fall"))


@pytest.mark.parametrize("first, last", [(0.30, 0.10), (0.10, 0.30)])
def test_worst_capture_in_either_order(first, last):
    arrivals = even_bus()
    arrivals[(0, 1)] = (0.80 + first, 0.78, 0.40)
    arrivals[(15, 6)] = (0.80 + last, 0.78, 0.40)
    spread, index, _, _ = flow.gray_skew(arrivals)
    assert spread == pytest.approx(max(first, last) + 0.02)
    assert index == (0 if first > last else 15)


# ------------------------------------------------------------------ capture cells
def test_capture_cells_are_counted():
    cells, kinds = flow.capture_cells(case("netlist_good.v"), case("cells.lib"))
    assert cells["held"] == {"sg13g2_dfrbpq_1": 112, "sg13g2_sdfbbp_1": 16}
    assert cells["hit"] == {"sg13g2_dfrbpq_1": 16}
    assert kinds["sg13g2_sdfbbp_1"] == ("clear", "preset")


# Each bad netlist is the good one with one register changed.
MISSING_CAPTURE = (" sg13g2_dfrbpq_1 \\capture[11].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),\n"
                   "    .D(_11_),\n"
                   "    .Q(\\capture[11].held[2] ),\n"
                   "    .CLK(\\capture[11].strobe ));\n")
BAD_NETLISTS = [
    (MISSING_CAPTURE, "", "no register for capture 11 held\\[2\\]"),
    ("sg13g2_dfrbpq_1 \\capture[4].hit$_DFF_PP0_ ", "test_dff_1 \\capture[4].hit$_DFF_PP0_ ",
     "no asynchronous clear or preset"),
    ("sg13g2_dfrbpq_1 \\capture[2].held[0]$_DFFE_PP0N_ ",
     "sg13g2_dlhq_1 \\capture[2].held[0]$_DFFE_PP0N_ ", "not a kit flip-flop"),
]


@pytest.mark.parametrize("old, new, message", BAD_NETLISTS)
def test_bad_capture_cells_fail(old, new, message):
    text = case("netlist_good.v")
    assert text.count(old) == 1
    with pytest.raises(flow.FlowError, match=message):
        flow.capture_cells(text.replace(old, new), case("cells.lib"), "netlist_bad.v")


# ------------------------------------------------------------------ tools
def fake_tools(folder, names):
    for name in names:
        path = folder / name
        path.write_text("#!/bin/sh\nexit 0\n")
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(folder)


@pytest.mark.parametrize("missing", ["openroad", "yosys"])
def test_missing_tool_fails(tmp_path, missing):
    path = fake_tools(tmp_path, [tool for tool in flow.TOOLS if tool != missing])
    with pytest.raises(flow.FlowError, match=f"missing tool: {missing}"):
        flow.find_tools(path)


def test_all_tools_found(tmp_path):
    path = fake_tools(tmp_path, flow.TOOLS)
    assert set(flow.find_tools(path)) == set(flow.TOOLS)


def test_flow_home_without_flow_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no OpenROAD-flow-scripts Makefile"):
        flow.flow_home({"FLOW_HOME": str(tmp_path)})
