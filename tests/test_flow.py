# ==============================================================================
# test_flow.py -- violations, slack and derates of the routed logic
# ==============================================================================
import io
import unittest
import unittest.mock
from pathlib import Path

from measure import MeasureError, flow
from measure.__main__ import main

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


class Routing(unittest.TestCase):
    def test_final_count(self):
        self.assertEqual(flow.route_violations(text("route_clean.log"), text("drc_none.rpt")), 0)
        self.assertEqual(flow.route_violations(text("route_dirty.log"), text("drc_two.rpt")), 2)

    def test_count_against_report(self):
        for log, report in (("route_clean.log", "drc_two.rpt"), ("route_dirty.log", "drc_none.rpt")):
            with self.subTest(log=log), self.assertRaises(MeasureError):
                flow.route_violations(text(log), text(report))

    def test_unfinished_or_empty_log(self):
        for log in (text("route_cut.log"), "", text("route_clean.log").replace("DRT-0199", "DRT-0000")):
            with self.assertRaises(MeasureError):
                flow.route_violations(log, text("drc_none.rpt"))


class Slack(unittest.TestCase):
    def test_sides_and_sign(self):
        self.assertAlmostEqual(flow.worst_slack(text("a/slack.rpt"), "max"), 48.344601, delta=1e-9)
        self.assertAlmostEqual(flow.worst_slack(text("a/slack.rpt"), "min"), 0.616116, delta=1e-9)
        self.assertAlmostEqual(flow.worst_slack(text("b/slack.rpt"), "min"), -0.0125, delta=1e-9)

    def test_lines_in_either_order(self):
        swapped = "".join(reversed(text("b/slack.rpt").splitlines(keepends=True)))
        self.assertAlmostEqual(flow.worst_slack(swapped, "max"), 49.492699, delta=1e-9)
        self.assertAlmostEqual(flow.worst_slack(swapped, "min"), -0.0125, delta=1e-9)

    def test_unconstrained_garbled_or_missing(self):
        for name in ("slack_unconstrained.rpt", "slack_garbled.rpt", "slack_huge.rpt"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                flow.worst_slack(text(name), "max")
        with self.assertRaises(MeasureError):
            flow.worst_slack("worst slack max 1.0\n", "min")
        with self.assertRaises(MeasureError):
            flow.worst_slack(text("a/slack.rpt") * 2, "max")


class Derates(unittest.TestCase):
    def test_stages(self):
        stages = flow.stages(text("a/late_plain.rpt"))
        self.assertEqual([stage[0] for stage in stages], ["net", "cell"] * 4 + ["net"])
        self.assertEqual(stages[0][1], "clkbuf_0_clk/A")
        self.assertEqual(stages[3][2], "v")
        self.assertAlmostEqual(sum(stage[3] for stage in stages if stage[0] == "cell"), 1.586, delta=1e-9)
        self.assertAlmostEqual(sum(stage[3] for stage in stages if stage[0] == "net"), 0.0051, delta=1e-9)

    def test_late_and_early(self):
        late = flow.derates(text("b/late_derated.rpt"), text("b/late_plain.rpt"), "late")
        self.assertAlmostEqual(late["cell"], 6.0, delta=1e-4)
        self.assertAlmostEqual(late["net"], 8.0, delta=1e-3)
        early = flow.derates(text("b/early_derated.rpt"), text("b/early_plain.rpt"), "early")
        self.assertAlmostEqual(early["cell"], 7.0, delta=1e-4)
        self.assertAlmostEqual(early["net"], 4.0, delta=1e-3)

    def test_doubled_and_missing_derate(self):
        doubled = flow.derates(text("late_doubled.rpt"), text("a/late_plain.rpt"), "late")
        self.assertAlmostEqual(doubled["cell"], 10.0, delta=1e-4)
        self.assertAlmostEqual(doubled["net"], 10.0, delta=1e-3)
        cells_only = flow.derates(text("late_cells_only.rpt"), text("a/late_plain.rpt"), "late")
        self.assertAlmostEqual(cells_only["net"], 0.0, delta=1e-3)

    def test_wrong_way_is_negative(self):
        swapped = flow.derates(text("a/late_plain.rpt"), text("a/late_derated.rpt"), "late")
        self.assertLess(swapped["cell"], -4.5)
        early_as_late = flow.derates(text("a/early_derated.rpt"), text("a/early_plain.rpt"), "late")
        self.assertAlmostEqual(early_as_late["net"], -5.0, delta=1e-3)

    def test_other_short_or_unrouted_path(self):
        for derated, plain in (("late_other.rpt", "a/late_plain.rpt"), ("late_short.rpt", "a/late_plain.rpt"),
                               ("late_unrouted.rpt", "late_unrouted.rpt"), ("a/slack.rpt", "a/late_plain.rpt")):
            with self.subTest(derated=derated), self.assertRaises(MeasureError):
                flow.derates(text(derated), text(plain), "late")
        with self.assertRaises(MeasureError):
            flow.derates(text("a/late_derated.rpt"), text("a/late_plain.rpt"), "max")


class Figures(unittest.TestCase):
    def test_least_derate_in_both_orders(self):
        for slow, fast in (("a", "b"), ("b", "a")):
            with self.subTest(slow=slow):
                found = flow.figures(CASES / "route_clean.log", CASES / "drc_none.rpt",
                                     {"slow": CASES / slow, "fast": CASES / fast})
                self.assertEqual(found["derate_pct"], 4.0)
                self.assertEqual(found[f"derate_early_net_{'slow' if slow == 'b' else 'fast'}_pct"], 4.0)
                self.assertEqual(found["route_violations"], 0)
        self.assertAlmostEqual(found["setup_slack_slow_ns"], 49.492699, delta=1e-9)
        self.assertAlmostEqual(found["hold_slack_fast_ns"], 0.616116, delta=1e-9)

    def test_exact_derate_is_five(self):
        found = flow.figures(CASES / "route_clean.log", CASES / "drc_none.rpt", {"slow": CASES / "a"})
        self.assertEqual(found["derate_pct"], 5.0)

    def test_command_line(self):
        arguments = ["flow", "--route-log", str(CASES / "route_dirty.log"), "--drc", str(CASES / "drc_two.rpt"),
                     "--corner", f"slow={CASES / 'a'}", "--corner", f"fast={CASES / 'b'}"]
        with unittest.mock.patch("sys.stdout", new_callable=io.StringIO) as output:
            self.assertEqual(main(arguments), 0)
        lines = output.getvalue().splitlines()
        self.assertIn("route_violations = 2", lines)
        self.assertIn("derate_pct = 4", lines)
        self.assertIn("hold_slack_fast_ns = -0.0125", lines)

    def test_missing_corner_or_report(self):
        for corners in ([], [f"slow={CASES}"], [f"slow={CASES / 'a'}", f"slow={CASES / 'b'}"], ["slow"]):
            arguments = ["flow", "--route-log", str(CASES / "route_clean.log"), "--drc", str(CASES / "drc_none.rpt")]
            for corner in corners:
                arguments += ["--corner", corner]
            with self.subTest(corners=corners), unittest.mock.patch("sys.stderr", new_callable=io.StringIO):
                self.assertEqual(main(arguments), 1)
        with unittest.mock.patch("sys.stderr", new_callable=io.StringIO):
            self.assertEqual(main(["flow", "--route-log", str(CASES / "no_such.log"), "--drc", str(CASES / "drc_none.rpt"),
                                   "--corner", f"slow={CASES / 'a'}"]), 1)
