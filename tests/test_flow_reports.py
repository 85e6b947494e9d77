"""Tests of rafin.flow_reports, the readers of the logic's flow reports:
known answers from hand-written reports (tests/cases/flow/), the worst
corner picked in both orders, and refusal of missing or garbled reports."""

from pathlib import Path

import pytest

from rafin import flow_reports as fr

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# ---- timing ---------------------------------------------------------------
ASYNC = ("rst_n",)


def test_corner_timing_known_answer():
    slow = fr.corner_timing(text("timing_slow.txt"), ASYNC)
    fast = fr.corner_timing(text("timing_fast.txt"), ASYNC)
    assert slow["corner"] == "slow" and fast["corner"] == "fast"
    assert slow["setup_ns"] == pytest.approx(-5.1234, abs=1e-6)
    assert slow["hold_ns"] == pytest.approx(0.0871, abs=1e-6)
    assert slow["setup_tns_ns"] == pytest.approx(-250.5, abs=1e-6)
    assert fast["setup_ns"] == pytest.approx(-2.5, abs=1e-6)
    assert fast["hold_ns"] == pytest.approx(0.0312, abs=1e-6)
    assert slow["unannotated"] == 0


def test_worst_slack_both_orders():
    slow = fr.corner_timing(text("timing_slow.txt"), ASYNC)
    fast = fr.corner_timing(text("timing_fast.txt"), ASYNC)
    for order in ([slow, fast], [fast, slow]):
        assert fr.worst_slack(order, "setup_ns") == (pytest.approx(-5.1234, abs=1e-6), "slow")
        assert fr.worst_slack(order, "hold_ns") == (pytest.approx(0.0312, abs=1e-6), "fast")


def test_worst_slack_refuses_empty_and_repeated():
    slow = fr.corner_timing(text("timing_slow.txt"), ASYNC)
    with pytest.raises(ValueError):
        fr.worst_slack([], "setup_ns")
    with pytest.raises(ValueError):
        fr.worst_slack([slow, slow], "setup_ns")
    with pytest.raises(ValueError):
        fr.worst_slack([{"corner": "slow"}], "setup_ns")


def test_path_summary_and_area():
    sec = fr.timing_sections(text("timing_slow.txt"))
    rows = fr.path_summary(sec["setup_paths"])
    assert rows[0] == ("u_lms.res_prev[3]$_DFFE_NN0P_/CLK", "u_lms.gain[19]$_DFFE_NN1P_/D",
                       pytest.approx(-5.123, abs=1e-6))
    assert rows[1] == ("u_accum.acc_q[2]$_DFF_NN0_/CLK", "dtc[7]", pytest.approx(-1.4, abs=1e-6))
    assert len(rows) == 2
    area, util = fr.design_area(sec["area"])
    assert area == pytest.approx(118000.0, abs=0.5)
    assert util == pytest.approx(41.0, abs=1e-6)


@pytest.mark.parametrize("cut", [
    "== rafin end\n",                      # the session stopped early
    "worst slack max -5.1234\n",           # no setup slack
    "worst slack min 0.0871\n",            # no hold slack
    "Found 0 unannotated drivers.\n",      # no parasitics report
    "== rafin corner slow\n",              # no corner named
])
def test_corner_timing_refuses_missing(cut):
    t = text("timing_slow.txt")
    assert cut in t
    with pytest.raises(ValueError):
        fr.corner_timing(t.replace(cut, ""), ASYNC)


def test_corner_timing_refuses_garbled():
    t = text("timing_slow.txt")
    with pytest.raises(ValueError):
        fr.corner_timing(t.replace("worst slack max -5.1234", "worst slack max INF"), ASYNC)
    with pytest.raises(ValueError):
        fr.corner_timing(t.replace("worst slack max -5.1234", "worst slack max -5.1.2"), ASYNC)
    # a second setup figure in the section is ambiguous
    with pytest.raises(ValueError):
        fr.corner_timing(t.replace("tns max -250.5000", "tns max -250.5000\nworst slack max 1.0"), ASYNC)
    # unconstrained end points found by check_setup
    with pytest.raises(ValueError):
        fr.corner_timing(t.replace("== rafin check_setup\n",
                                   "== rafin check_setup\nWarning: There are 4 unconstrained endpoints.\n"),
                         ASYNC)
    # rst_n without an input delay is allowed only when named asynchronous
    with pytest.raises(ValueError):
        fr.corner_timing(t)
    with pytest.raises(ValueError):
        fr.corner_timing(t.replace("  rst_n\n", "  rst_n\n  sign\n"), ASYNC)
    # unannotated drivers: counted, but for the tree's dummy loads
    two = t.replace("Found 0 unannotated drivers.\n",
                    "Found 3 unannotated drivers.\n clkload0/X\n u_lms.x/Y\n clkload12/Y\n")
    assert fr.corner_timing(two, ASYNC)["unannotated"] == 1
    with pytest.raises(ValueError):   # count and list disagree
        fr.corner_timing(two.replace("Found 3", "Found 4"), ASYNC)
    with pytest.raises(ValueError):
        fr.corner_timing("", ASYNC)


def test_path_summary_and_area_refuse_garbled():
    with pytest.raises(ValueError):
        fr.path_summary("no header here\n")
    with pytest.raises(ValueError):
        fr.path_summary("Startpoint Endpoint Slack\n-----\n")
    with pytest.raises(ValueError):
        fr.path_summary("Startpoint Endpoint Slack\n-----\na b c d\n")
    with pytest.raises(ValueError):
        fr.design_area("Design area lots um^2 40% utilization.\n")
    with pytest.raises(ValueError):
        fr.design_area("")


# ---- routing ----------------------------------------------------------------
def test_route_violations_last_count():
    assert fr.route_violations(text("route.log")) == 3
    clean = text("route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert fr.route_violations(clean) == 0


def test_route_violations_refuses():
    with pytest.raises(ValueError):
        fr.route_violations("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(ValueError):
        fr.route_violations(text("route.log") + "[ERROR DRT-0305] Net has no pins.\n")
    with pytest.raises(ValueError):
        fr.route_violations(text("route.log").replace("violations = 3.", "violations = many."))


# ---- DRC --------------------------------------------------------------------
def test_drc_markers_known_answer():
    assert fr.drc_markers(text("drc.lyrdb")) == {"M1.b": 2, "V1.a": 1}
    assert fr.drc_markers(text("drc_clean.lyrdb")) == {}


def test_drc_markers_multiplicity():
    t = text("drc.lyrdb").replace("<category>'V1.a'</category><cell>rafin_core</cell>"
                                  "<visited>false</visited><multiplicity>1</multiplicity>",
                                  "<category>'V1.a'</category><cell>rafin_core</cell>"
                                  "<visited>false</visited><multiplicity>4</multiplicity>")
    assert fr.drc_markers(t) == {"M1.b": 2, "V1.a": 4}


def test_drc_markers_refuses():
    with pytest.raises(ValueError):
        fr.drc_markers("")
    with pytest.raises(ValueError):
        fr.drc_markers(text("drc.lyrdb")[:400])               # cut short
    with pytest.raises(ValueError):
        fr.drc_markers("<?xml version='1.0'?><something/>")  # not a report database
    with pytest.raises(ValueError):
        fr.drc_markers("<report-database><categories/></report-database>")  # no items list


# ---- LVS --------------------------------------------------------------------
def test_lvs_result():
    assert fr.lvs_result(text("lvs_match.log")) == 0
    # a mismatch verdict with no count reads 1; a count given is read
    assert fr.lvs_result(text("lvs_mismatch.log")) == 1
    counted = text("lvs_mismatch.log") + "2026-12-21 12:00:10 | INFO    | 3 mismatches in rafin_core\n"
    assert fr.lvs_result(counted) == 3


def test_lvs_result_refuses():
    with pytest.raises(ValueError):
        fr.lvs_result("")
    with pytest.raises(ValueError):
        fr.lvs_result("2026-12-21 | ERROR | KLayout run failed with exit code 1.\n")
    with pytest.raises(ValueError):
        fr.lvs_result(text("lvs_match.log") + text("lvs_mismatch.log"))
