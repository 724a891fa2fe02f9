import pytest

from gilcap.simreport import SimReportError, parse_sim, verdict, worst_over_corners

OUTPUT = """switch tt: ron_ohm=2472.3
switch ss_cold: ron_ohm=89121
unitcap tt: c_ff=36.5
unitcap ss_cold: c_ff=36.1
row switch_ron, measured: 906.1 (no limit) at tt; 7 values from 495.01 to 2730.1
Not a sign-off. Schematic of gilcap_switch; runs in build/x
"""


def test_reads_every_bench_at_every_corner():
    figures = parse_sim(OUTPUT, ["switch", "unitcap"], ["tt", "ss_cold"])
    assert figures[("switch", "ss_cold")]["ron_ohm"] == 89121
    assert figures[("unitcap", "tt")]["c_ff"] == 36.5


def test_missing_corner_fails():
    with pytest.raises(SimReportError, match="switch at ff_hot"):
        parse_sim(OUTPUT, ["switch"], ["tt", "ff_hot"])


@pytest.mark.parametrize("garbled", ["", "switch tt ron_ohm=1", "switch tt: ron_ohm=abc", "switch tt: ron_ohm=nan",
                                     "switch tt: ron_ohm", "Error: no such vector"])
def test_garbled_output_fails(garbled):
    with pytest.raises(SimReportError):
        parse_sim(garbled, ["switch"], ["tt"])


@pytest.mark.parametrize("order", [["tt", "ss"], ["ss", "tt"]])
def test_worst_is_the_greatest_in_either_order(order):
    figures = {("switch", "tt"): {"ron_ohm": 2000.0}, ("switch", "ss"): {"ron_ohm": 5001.0}}
    assert worst_over_corners(figures, "switch", "ron_ohm", order) == ("ss", 5001.0)


def test_worst_needs_every_corner():
    with pytest.raises(SimReportError):
        worst_over_corners({("switch", "tt"): {"ron_ohm": 1.0}}, "switch", "ron_ohm", ["tt", "ss"])


def test_verdict_at_and_just_past_the_limit():
    assert verdict(5000.0, 5000.0) == "meets"
    assert verdict(5000.5, 5000.0) == "misses"
    with pytest.raises(SimReportError):
        verdict(float("nan"), 5000.0)
