# ==============================================================================
# test_check_leads.py : the spiral lead check (rakcell.checks.leads)
# ==============================================================================
# Layouts come from tests/cases/leads/leads.py, written to tmp_path. Leads are
# 12 um wide and leave the bottom edge of an 80 um square marker, LA centred
# at x = 20 um and LB at x = 60 um.

import importlib.util
import pathlib
import random

import pytest

from rakcell import cells
from rakcell.checks import leads
from rakcell.checks.leads import LeadCheckError, check_leads

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "leads"
LIMIT = 30.0


def _generator():
    spec = importlib.util.spec_from_file_location("leads_cases", CASES / "leads.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASE = _generator()


def straight(tmp_path, lengths, **options):
    return CASE.straight(tmp_path / "straight.gds", lengths, **options)


def lengths_of(report):
    return {lead.net: lead.length for lead in report.leads}


# ------------------------------------------------------------------------------
# Limit, a step either side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length, passed", [
    (30.0,   True),
    (30.005, False),
])
def test_straight_lead_at_the_limit(tmp_path, length, passed):
    report = check_leads(straight(tmp_path, {"LA": length, "LB": 1.0}), limit=LIMIT)
    assert lengths_of(report) == {"LA": length, "LB": 1.0}
    assert report.passed is passed
    if not passed:
        assert report.failures == [f"lead1 LA is {length:.3f} um long, over the limit of 30.000 um"]


def test_lead_width_is_its_edge_on_the_marker(tmp_path):
    report = check_leads(straight(tmp_path, {"LA": 10.0, "LB": 1.0}), limit=LIMIT)
    assert [lead.width for lead in report.leads] == [12.0, 12.0]
    assert report.leads[0].box == (14.0, -10.0, 26.0, 0.0)


# ------------------------------------------------------------------------------
# Longest of two, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lengths, longest", [
    ({"LA": 20.0, "LB": 28.0}, "LB"),
    ({"LA": 28.0, "LB": 20.0}, "LA"),
])
def test_pass_names_the_longer(tmp_path, lengths, longest):
    report = check_leads(straight(tmp_path, lengths), limit=LIMIT)
    assert report.passed
    assert report.longest.net == longest
    assert report.longest.length == 28.0


@pytest.mark.parametrize("lengths, first", [
    ({"LA": 31.0, "LB": 35.0}, "lead2 LB is 35.000 um"),
    ({"LA": 35.0, "LB": 31.0}, "lead1 LA is 35.000 um"),
])
def test_fail_names_the_longer_first(tmp_path, lengths, first):
    report = check_leads(straight(tmp_path, lengths), limit=LIMIT)
    assert not report.passed
    assert report.longest.length == 35.0
    assert len(report.failures) == 2
    assert report.failures[0].startswith(first)


# ------------------------------------------------------------------------------
# Bent leads
# ------------------------------------------------------------------------------

def test_bent_lead_is_its_centre_line(tmp_path):
    report = check_leads(CASE.bent(tmp_path / "bent.gds", 20.0, 15.0), limit=LIMIT)
    assert lengths_of(report) == {"LA": 35.0, "LB": 1.0}
    assert not report.passed


def test_lead_turned_back_is_measured_by_its_area(tmp_path):
    # extent 27 + 26 - 12 = 41 um, centre line 20 + 15 + 15 = 50 um
    report = check_leads(CASE.turned_back(tmp_path / "back.gds", 20.0, 15.0, 15.0), limit=45.0)
    assert lengths_of(report) == {"LA": 50.0, "LB": 1.0}
    assert report.failures == ["lead1 LA is 50.000 um long, over the limit of 45.000 um"]


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("labels", [("TopMetal2", "IND"), ("TopMetal2",), ("IND",)])
def test_net_from_either_label(tmp_path, labels):
    report = check_leads(straight(tmp_path, {"LA": 5.0, "LB": 6.0}, labels=labels), limit=LIMIT)
    assert lengths_of(report) == {"LA": 5.0, "LB": 6.0}


def test_lead_without_a_label_is_unnamed(tmp_path):
    report = check_leads(straight(tmp_path, {"LA": 5.0, "LB": 6.0}, labels=()), limit=LIMIT)
    assert [lead.net for lead in report.leads] == ["unnamed", "unnamed"]
    assert report.passed


# ------------------------------------------------------------------------------
# Cells that fail
# ------------------------------------------------------------------------------

def test_missing_marker_fails(tmp_path):
    report = check_leads(CASE.no_marker(tmp_path / "case.gds"), limit=LIMIT)
    assert not report.passed
    assert report.failures == ["no IND marker"]


def test_no_lead_fails(tmp_path):
    report = check_leads(CASE.no_lead(tmp_path / "case.gds"), limit=LIMIT)
    assert not report.passed
    assert report.leads == []
    assert report.failures == ["no TopMetal2 lead leaves the IND marker"]


def test_lead_to_the_cell_edge_fails(tmp_path):
    report = check_leads(CASE.to_edge(tmp_path / "case.gds", 10.0), limit=LIMIT)
    assert lengths_of(report) == {"LA": 10.0, "LB": 1.0}
    assert report.failures == ["lead1 LA at (20.000, -5.000) um runs to the cell's edge, "
                               "so its length is not known here"]


def test_touch_at_a_point_is_not_measured(tmp_path):
    report = check_leads(CASE.corner_touch(tmp_path / "case.gds"), limit=LIMIT)
    assert [lead.length for lead in report.leads] == [10.0, None]
    assert not report.passed
    assert report.failures == ["lead2 unnamed at (85.000, -5.000) um touches the marker at a point only "
                               "and is not measured"]


def test_lead_on_two_sides_is_not_measured(tmp_path):
    report = check_leads(CASE.two_sides(tmp_path / "case.gds"), limit=LIMIT)
    assert [lead.length for lead in report.leads] == [10.0, None]
    assert not report.passed
    assert "on more than one line" in report.failures[0]


# ------------------------------------------------------------------------------
# Inputs that can't be checked
# ------------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(LeadCheckError, match="does not exist"):
        check_leads(tmp_path / "absent.gds", limit=LIMIT)


@pytest.mark.parametrize("content", ["random", "truncated"])
def test_garbled_file_raises(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "random":
        data = bytes(random.Random(13).randrange(256) for _ in range(4096))
    else:
        data = straight(tmp_path, {"LA": 5.0, "LB": 6.0}).read_bytes()
        data = data[: len(data) // 2]
    path.write_bytes(data)
    with pytest.raises(LeadCheckError, match="cannot read GDS file"):
        check_leads(path, limit=LIMIT)


def test_wrong_cell_name_raises(tmp_path):
    with pytest.raises(LeadCheckError, match="has no cell 'absent'"):
        check_leads(straight(tmp_path, {"LA": 5.0}), "absent", limit=LIMIT)


@pytest.mark.parametrize("limit", [0.0, -1.0, float("nan"), float("inf"), None, "30"])
def test_bad_limit_raises(tmp_path, limit):
    with pytest.raises(LeadCheckError, match="lead limit"):
        check_leads(straight(tmp_path, {"LA": 5.0}), limit=limit)


# ------------------------------------------------------------------------------
# Limit from the design
# ------------------------------------------------------------------------------

def test_design_limit_is_the_tanks_lead_length():
    assert leads.design_limit(cells.root()) == 30.0


@pytest.mark.parametrize("text, cause", [
    (None,                                "cannot read"),
    ("[tank]\nbank_scale = 1.0\n",        "gives no lead_length under \\[tank\\]"),
    ("[core]\nlead_length = 30.0\n",      "gives no lead_length under \\[tank\\]"),
    ("[tank]\nlead_length = \"30\"\n",    "is not a number"),
    ("[tank]\nlead_length = 0.0\n",       "is not a positive length"),
    ("[tank\nlead_length = 30.0\n",       "vco.toml"),
])
def test_design_limit_missing_or_garbled_raises(tmp_path, text, cause):
    if text is not None:
        (tmp_path / "designs").mkdir()
        (tmp_path / "designs" / "vco.toml").write_text(text)
    with pytest.raises(LeadCheckError, match=cause):
        leads.design_limit(tmp_path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_prints_leads_and_verdict(tmp_path, capsys):
    passing = straight(tmp_path, {"LA": 30.0, "LB": 20.0})
    assert leads.main([str(passing)], cells.root()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "leads: lead1 LA length 30.000 um",
        "leads: lead2 LB length 20.000 um",
        "leads: PASS leads_case 2 leads, longest lead1 LA 30.000 um, limit 30.000 um",
    ]

    assert leads.main([str(passing), "leads_case", "--limit", "29.995"], None) == 1
    assert capsys.readouterr().out.splitlines()[-1] == (
        "leads: FAIL leads_case: lead1 LA is 30.000 um long, over the limit of 29.995 um")


def test_main_fails_on_what_it_cannot_read(tmp_path, capsys):
    assert leads.main([str(tmp_path / "absent.gds"), "--limit", "30"]) == 2
    assert capsys.readouterr().out.startswith("leads: FAIL ")

    # no project folder and no --limit
    passing = straight(tmp_path, {"LA": 5.0})
    assert leads.main([str(passing)]) == 2
    assert "give --limit" in capsys.readouterr().out

    assert leads.main([str(passing), "absent", "--limit", "30"]) == 2
    assert "has no cell 'absent'" in capsys.readouterr().out

    no_marker = CASE.no_marker(tmp_path / "no_marker.gds")
    assert leads.main([str(no_marker), "--limit", "30"]) == 1
    assert capsys.readouterr().out == "leads: FAIL leads_case: no IND marker\n"
