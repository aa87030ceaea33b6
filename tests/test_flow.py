import pytest

from measure import flow

SLOW = """\
Warning: There are 6 input ports missing set_input_delay.
  pd
                              8.243   slack (MET)
corner slow
worst slack max 8.2428
worst slack min 0.4890
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

FAST = """\
corner fast
worst slack max 9.4922
worst slack min -0.1107
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 61.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0198] Complete detail routing.
"""

DRC = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 net9
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""

LAYOUT = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>ratio_ctrl</top-cell>
 <items>
  <item><category>'npc.2'</category><cell>ratio_ctrl</cell></item>
  <item><category>'m1.2'</category><cell>ratio_ctrl</cell></item>
  <item><category>'npc.2'</category><cell>ratio_ctrl</cell></item>
 </items>
</report-database>
"""


def test_one_corner():
    assert flow.timing(SLOW) == ("slow", 8.2428, 0.4890)
    assert flow.timing(FAST) == ("fast", 9.4922, -0.1107)


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_over_corners_in_either_order(order):
    setup, hold = flow.worst([flow.timing(text) for text in order])
    assert (setup, hold) == (8.2428, -0.1107)


def test_violations_counted():
    assert flow.route_violations(ROUTE_LOG, DRC) == 4
    assert flow.route_violations(ROUTE_LOG.replace("= 4.", "= 0."), DRC) == 2
    assert flow.route_violations(ROUTE_LOG.replace("= 4.", "= 0."), "") == 0
    assert flow.antenna_violations(SLOW) == 5
    assert flow.layout_violations(LAYOUT) == {"npc.2": 2, "m1.2": 1}
    assert not flow.layout_violations(LAYOUT.replace("  <item>", "  <!--").replace("</item>", "-->"))


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("worst slack min 0.4890\n", ""),
    SLOW.replace("0.4890", "0.48.90"),
    SLOW.replace("8.2428", "INF"),
    SLOW + FAST,
    SLOW.replace("corner slow\n", ""),
    SLOW + "Warning: There are 3 unconstrained endpoints.\n",
])
def test_garbled_timing_fails(text):
    with pytest.raises(flow.ReportError):
        flow.timing(text)


def test_garbled_violations_fail():
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(FAST)
    with pytest.raises(flow.ReportError):
        flow.layout_violations(LAYOUT[:-40])
    with pytest.raises(flow.ReportError):
        flow.layout_violations(LAYOUT.replace("items>", "things>"))


def test_command_prints_worst_and_fails_on_missing_report(tmp_path, capsys):
    files = {name: tmp_path / name for name in ("slow.log", "fast.log", "route.log", "drc.rpt", "layout.lyrdb")}
    for (name, path), text in zip(files.items(), (SLOW, FAST, ROUTE_LOG, DRC, LAYOUT)):
        path.write_text(text)
    arguments = ["--timing", str(files["slow.log"]), str(files["fast.log"]), "--route-log", str(files["route.log"]),
                 "--drc", str(files["drc.rpt"]), "--antenna", str(files["slow.log"]),
                 "--layout-drc", str(files["layout.lyrdb"])]
    assert flow.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["setup_slack_ns"] == "8.2428"
    assert printed["hold_slack_ns"] == "-0.1107"
    assert printed["route_violations"] == "9"
    assert printed["layout_drc_violations"] == "3"

    files["drc.rpt"].unlink()
    assert flow.main(arguments) == 1
    assert flow.main(arguments[:2] + [str(files["slow.log"])] + arguments[3:]) == 1
