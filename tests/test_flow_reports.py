"""Flow report parsers on short report texts"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run_flow  # noqa: E402
from run_flow import ReportError  # noqa: E402


def path_block(slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return (
        "Startpoint: a (rising edge-triggered flip-flop clocked by clk)\n"
        "Endpoint: b (rising edge-triggered flip-flop clocked by clk)\n"
        "-------------------------------------------------------------------------------------\n"
        "                                       24.7843   data required time\n"
        f"                                       {slack:.4f}   slack ({state})\n\n"
    )


def corner_report(setup, hold, worst_setup=None, worst_hold=None):
    """A corner report as time_corner.tcl writes it, with one path block for each slack given."""
    worst_setup = min(setup) if worst_setup is None else worst_setup
    worst_hold = min(hold) if worst_hold is None else worst_hold
    return (
        "corner slow\n"
        "== setup\n" + "".join(map(path_block, setup))
        + "== hold\n" + "".join(map(path_block, hold))
        + f"== worst_setup\nworst slack max {worst_setup:.4f}\n"
        + f"== worst_hold\nworst slack min {worst_hold:.4f}\n"
        + "== electrical\n== unconstrained\n"
    )


FINISH = """
==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 0

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 2

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 1

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.01e-04   6.46e-05   2.18e-07   1.66e-04 100.0%
Corner: typ
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.26e-04   7.97e-05   8.94e-08   2.06e-04 100.0%
                          61.3%      38.7%       0.0%
"""

CELLS = """Cell type report:                       Count       Area
  Fill cell                              1707    6007.48
  Sequential cell                          27    1322.70
  Multi-Input combinational cell          204    2099.26
  Total                                  1938    9429.44
Report metrics stage 6, finish...
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space or notch = 0.18</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
 </categories>
 <items>
  <item><category>'M1.j/k'</category><multiplicity>1</multiplicity></item>
  <item><category>'M1.b'</category><multiplicity>1</multiplicity></item>
  <item><category>'M1.b'</category><multiplicity>1</multiplicity></item>
 </items>
</report-database>
"""


class Slack(unittest.TestCase):
    def test_positive_slack(self):
        print("reading a met setup slack")
        self.assertAlmostEqual(run_flow.worst_slack(corner_report([8.5104], [0.3664]), "setup", "test"), 8.5104)

    def test_negative_slack(self):
        print("reading a violated hold slack")
        self.assertAlmostEqual(run_flow.worst_slack(corner_report([8.5], [-0.0312]), "hold", "test"), -0.0312)

    def test_worst_in_either_order(self):
        print("picking the worst of two paths in both orders")
        for setup in ([2.25, -0.75], [-0.75, 2.25]):
            with self.subTest(setup=setup):
                self.assertAlmostEqual(run_flow.worst_slack(corner_report(setup, [0.2]), "setup", "test"), -0.75)
        for hold in ([0.125, 0.5], [0.5, 0.125]):
            with self.subTest(hold=hold):
                self.assertAlmostEqual(run_flow.worst_slack(corner_report([3.0], hold), "hold", "test"), 0.125)

    def test_missing_section(self):
        print("refusing a report without its hold section")
        text = corner_report([1.0], [0.1]).replace("== hold\n", "")
        with self.assertRaises(ReportError):
            run_flow.worst_slack(text, "hold", "test")

    def test_no_path(self):
        print("refusing a setup section without a path")
        with self.assertRaises(ReportError):
            run_flow.worst_slack(corner_report([], [0.1], worst_setup=1.0), "setup", "test")

    def test_garbled_slack(self):
        print("refusing a garbled slack line")
        text = corner_report([1.0], [0.1]).replace("1.0000   slack (MET)", "1.0x00   slack (MET)")
        with self.assertRaises(ReportError):
            run_flow.worst_slack(text, "setup", "test")

    def test_disagreeing_worst(self):
        print("refusing a worst slack that its paths contradict")
        with self.assertRaises(ReportError):
            run_flow.worst_slack(corner_report([1.0, 2.0], [0.1], worst_setup=2.0), "setup", "test")

    def test_missing_file(self):
        print("refusing a report that was never written")
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(ReportError):
            run_flow.read(Path(folder) / "timing_slow.rpt")


class Checks(unittest.TestCase):
    def test_routing(self):
        print("reading the router's last count against its report")
        log = "[INFO DRT-0199]   Number of violations = 21.\n[INFO DRT-0199]   Number of violations = 1.\n"
        report = "violation type: Short\n\tsrcs: net1 net2\n"
        self.assertEqual(run_flow.routing_violations(report, log, "test"), 1)
        with self.assertRaises(ReportError):
            run_flow.routing_violations("", log, "test")
        with self.assertRaises(ReportError):
            run_flow.routing_violations("", "[INFO DRT-0199]   Number of violations = many.\n", "test")
        with self.assertRaises(ReportError):
            run_flow.routing_violations("", "no router here\n", "test")

    def test_antenna(self):
        print("reading the last antenna check")
        log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0002] Found 0 net violations.\n"
        self.assertEqual(run_flow.antenna_violations(log, "test"), 0)
        with self.assertRaises(ReportError):
            run_flow.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n", "test")

    def test_klayout(self):
        print("splitting KLayout items into judged and chip-level rules")
        judged, chip_level = run_flow.klayout_violations(LYRDB, "test")
        self.assertEqual(judged, {"M1.b": 2})
        self.assertEqual(chip_level, {"M1.j/k": 1})
        with self.assertRaises(ReportError):
            run_flow.klayout_violations(LYRDB[:200], "test")

    def test_electrical(self):
        print("reading the final slew, capacitance and fanout counts")
        self.assertEqual(run_flow.electrical_violations(FINISH, "test"),
                         {"max slew": 0, "max cap": 1, "max fanout": 2})
        with self.assertRaises(ReportError):
            run_flow.electrical_violations(FINISH.replace("max cap violation count 1", ""), "test")


class AreaAndPower(unittest.TestCase):
    def test_power_at_typical(self):
        print("reading total power at typical")
        self.assertAlmostEqual(run_flow.total_power(FINISH, "typ", "test"), 2.06e-4)
        with self.assertRaises(ReportError):
            run_flow.total_power(FINISH, "fast", "test")
        with self.assertRaises(ReportError):
            run_flow.total_power(FINISH.replace("2.06e-04", "n/a"), "typ", "test")

    def test_area_without_fill(self):
        print("reading the cell area without fill cells")
        self.assertAlmostEqual(run_flow.cell_area(CELLS, "test"), 9429.44 - 6007.48)
        with self.assertRaises(ReportError):
            run_flow.cell_area(CELLS.replace("  Total", "  Sum"), "test")
        with self.assertRaises(ReportError):
            run_flow.cell_area("Design area 4088 um^2\n", "test")


class WorkloadPower(unittest.TestCase):
    """Power of the routed netlist on the frame workload"""

    REPORT = """power typ workload.vcd
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.34e-05   1.42e-06   1.39e-08   6.48e-05  71.3%
----------------------------------------------------------------
Total                  7.48e-05   1.60e-05   5.08e-08   9.09e-05 100.0%
"""

    def test_total_read(self):
        self.assertAlmostEqual(run_flow.workload_power(self.REPORT, "Annotated 1063 pin activities.\n", "r"), 9.09e-05)

    def test_no_annotation_fails(self):
        for log in ("", "Annotated 0 pin activities.\n"):
            with self.subTest(log=log), self.assertRaises(ReportError):
                run_flow.workload_power(self.REPORT, log, "r")

    def test_missing_or_garbled_total_fails(self):
        for report in (self.REPORT.replace("Total ", "Sum "), self.REPORT.replace("9.09e-05", "n/a")):
            with self.subTest(report=report), self.assertRaises(ReportError):
                run_flow.workload_power(report, "Annotated 10 pin activities.\n", "r")


if __name__ == "__main__":
    unittest.main()
