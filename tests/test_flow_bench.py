import pytest

from valence import flow_bench

REPORT = """violation type: Short
	srcs: net:_12_ net:_40_
	bbox = ( 10.2, 3.4 ) - ( 10.5, 3.6 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net:_7_ obs:
	bbox = ( 1.2, 3.4 ) - ( 1.5, 3.6 ) on Layer Metal3
"""
LOG = """[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
Took 7 seconds: detailed_route
"""
TIMING = """Startpoint: dec[12] (input port clocked by clk)
           43.794   slack (MET)
worst slack max 43.7938
worst slack min 0.4388
"""


def test_violations_of_the_report_and_the_final_count():
    assert flow_bench.count_violations(REPORT, LOG) == 2
    assert flow_bench.count_violations("", LOG.replace("= 2.", "= 0.")) == 0
    assert flow_bench.count_violations(REPORT, LOG.replace("= 2.", "= 5.")) == 5
    assert flow_bench.count_violations(REPORT + REPORT, LOG) == 4


def test_a_route_log_without_a_count_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.count_violations("", "Took 7 seconds: detailed_route\n")


def test_slacks_of_one_corner():
    assert flow_bench.read_slacks(TIMING) == (pytest.approx(43.7938), pytest.approx(0.4388))
    negative = TIMING.replace("0.4388", "-0.0210").replace("43.7938", "-1.5000")
    assert flow_bench.read_slacks(negative) == (pytest.approx(-1.5), pytest.approx(-0.021))


@pytest.mark.parametrize("text", [
    TIMING.replace("worst slack min 0.4388\n", ""),
    TIMING + "worst slack max 40.0\n",
    TIMING.replace("0.4388", "INF"),
    TIMING.replace("0.4388", "nan"),
])
def test_a_missing_doubled_or_garbled_slack_fails(text):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_slacks(text)


def test_the_worst_of_both_corners_in_either_order():
    assert flow_bench.worst({"slow": (43.8, 0.44), "fast": (44.5, 0.18)}) == (43.8, 0.18)
    assert flow_bench.worst({"fast": (44.5, 0.18), "slow": (43.8, 0.44)}) == (43.8, 0.18)
    assert flow_bench.worst({"slow": (44.5, 0.18), "fast": (43.8, 0.44)}) == (43.8, 0.18)
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst({})


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.required(tmp_path / "5_route_drc.rpt")
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert flow_bench.required(tmp_path / "5_route_drc.rpt").is_file()


def test_a_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "none"))
    with pytest.raises(flow_bench.BenchError):
        flow_bench.main()
