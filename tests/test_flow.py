import pytest

from measure import flow

SLOW = """[INFO ORD-0030] Using 1 thread(s).
worst slack max 196.611
worst slack min 0.634
"""
FAST = """worst slack max 198.613
worst slack min 0.161
"""
CHECKS = """[INFO ANT-0002] Found 0 net violations.
drc_violations = 0
antenna_violations = 0
"""


def run(tmp_path, capsys, slow=SLOW, fast=FAST, checks=CHECKS):
    paths = {}
    for name, text in (("slow", slow), ("fast", fast), ("checks", checks)):
        if text is not None:
            (tmp_path / f"{name}.log").write_text(text)
        paths[name] = str(tmp_path / f"{name}.log")
    argv = ["--slow", paths["slow"], "--fast", paths["fast"], "--checks", paths["checks"]]
    try:
        status = flow.main(argv)
    except SystemExit as stop:
        status = stop.code
    return status, capsys.readouterr().out


def test_five_figures_in_order(tmp_path, capsys):
    status, out = run(tmp_path, capsys)
    assert status == 0
    assert out.splitlines() == [
        "setup_slack_slow_ns = 196.611",
        "hold_slack_slow_ns = 0.634",
        "setup_slack_fast_ns = 198.613",
        "hold_slack_fast_ns = 0.161",
        "violations = 0",
    ]


def test_violations_add_up(tmp_path, capsys):
    status, out = run(tmp_path, capsys, checks="drc_violations = 3\nantenna_violations = 2\n")
    assert status == 0
    assert out.splitlines()[-1] == "violations = 5"


@pytest.mark.parametrize("case", [
    {"slow": None},
    {"checks": None},
    {"fast": "worst slack max 198.613\n"},
    {"fast": FAST + "worst slack min 0.2\n"},
    {"slow": "worst slack max INF\nworst slack min 0.6\n"},
    {"slow": "worst slack max -\nworst slack min 0.6\n"},
    {"checks": "drc_violations = 0\n"},
    {"checks": "drc_violations = 0\nantenna_violations = -1\n"},
])
def test_missing_or_unreadable_figure_fails(tmp_path, capsys, case):
    status, out = run(tmp_path, capsys, **case)
    assert status == 1
    assert out == ""
