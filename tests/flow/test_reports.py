# ============================================================================
# test_reports.py              tests of the flow report readers
# ============================================================================

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "flow"))
import reports
from reports import ReportError

CASES = pathlib.Path(__file__).resolve().parents[1] / "cases" / "flow"


class Edited(unittest.TestCase):
    """Each test may write an edited copy of a case into its own folder."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def edited(self, case, old, new):
        text = (CASES / case).read_text()
        self.assertIn(old, text)
        path = pathlib.Path(self.folder.name) / case
        path.write_text(text.replace(old, new))
        return path


# ---------------------------------------------------------------- slack
class Slack(Edited):
    def test_known_report(self):
        self.assertEqual(reports.worst_slacks(CASES / "finish.rpt"), (-0.25, 0.16))

    def test_worst_found_in_either_order(self):
        # Setup's worst path is first and hold's last in one case, and the
        # other way round in the other.
        for case in ("finish.rpt", "finish_reversed.rpt"):
            setup, hold = reports.worst_slacks(CASES / case)
            self.assertEqual(setup, -0.25, case)
            self.assertEqual(hold, 0.16, case)

    def test_other_sections_are_not_read(self):
        # The reg-to-reg section holds -3.00, which must not be taken.
        setup, _ = reports.worst_slacks(CASES / "finish.rpt")
        self.assertGreater(setup, -1)

    def test_negative_hold_is_negative(self):
        path = self.edited("finish.rpt", "0.16   slack (MET)", "-0.16   slack (VIOLATED)")
        self.assertEqual(reports.worst_slacks(path)[1], -0.16)

    def test_sign_against_state_fails(self):
        path = self.edited("finish.rpt", "-0.25   slack (VIOLATED)", "-0.25   slack (MET)")
        with self.assertRaisesRegex(ReportError, "is marked MET"):
            reports.worst_slacks(path)

    def test_summary_must_agree(self):
        path = self.edited("finish.rpt", "worst slack max -0.25", "worst slack max 0.50")
        with self.assertRaisesRegex(ReportError, "in the summary"):
            reports.worst_slacks(path)

    def test_one_corner_fails(self):
        path = self.edited("finish.rpt", "Corner: fast\nGroup", "Group")
        with self.assertRaisesRegex(ReportError, "was timed at"):
            reports.worst_slacks(path)

    def test_garbled_slack_fails(self):
        path = self.edited("finish.rpt", "-0.25   slack", "-0.2S   slack")
        with self.assertRaisesRegex(ReportError, "not a number"):
            reports.worst_slacks(path)

    def test_missing_section_fails(self):
        path = self.edited("finish.rpt", "finish report_checks -path_delay max\n",
                           "finish report_checks\n")
        with self.assertRaisesRegex(ReportError, "no section"):
            reports.worst_slacks(path)

    def test_section_without_paths_fails(self):
        text = (CASES / "finish.rpt").read_text()
        start = text.index("finish report_checks -path_delay min")
        end = text.index("==========", start)
        path = pathlib.Path(self.folder.name) / "finish.rpt"
        path.write_text(text[:start] + "finish report_checks -path_delay min\n"
                        + "-" * 74 + "\nNo paths found.\n\n" + text[end:])
        with self.assertRaisesRegex(ReportError, "no hold path"):
            reports.worst_slacks(path)

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(ReportError, "missing"):
            reports.worst_slacks(CASES / "none.rpt")


class Derates(Edited):
    def test_known_sdc(self):
        reports.check_derates(CASES / "final.sdc")

    def test_lost_derate_fails(self):
        path = self.edited("final.sdc", "set_timing_derate -late 1.0500\n", "")
        with self.assertRaisesRegex(ReportError, "derates"):
            reports.check_derates(path)

    def test_swapped_derates_fail(self):
        path = self.edited("final.sdc", "-early 0.9500", "-early 1.0500")
        path.write_text(path.read_text().replace("-late 1.0500", "-late 0.9500"))
        with self.assertRaises(ReportError):
            reports.check_derates(path)


# ---------------------------------------------------------------- violations
class Violations(Edited):
    def test_routing_entries_are_counted(self):
        self.assertEqual(reports.route_violations(CASES / "route_drc.rpt"), 2)

    def test_empty_routing_report_is_clean(self):
        self.assertEqual(reports.route_violations(CASES / "route_drc_clean.rpt"), 0)

    def test_garbled_routing_report_fails(self):
        path = self.edited("route_drc.rpt", "violation type: Short", "Short")
        with self.assertRaisesRegex(ReportError, "unexpected line"):
            reports.route_violations(path)

    def test_routing_entry_without_box_fails(self):
        path = self.edited("route_drc.rpt", "\tbbox = ( 60.1", "\tbox = ( 60.1")
        with self.assertRaisesRegex(ReportError, "no bbox"):
            reports.route_violations(path)

    def test_missing_routing_report_fails(self):
        with self.assertRaisesRegex(ReportError, "missing"):
            reports.route_violations(CASES / "none.rpt")

    def test_last_antenna_check_counts(self):
        self.assertEqual(reports.antenna_violations(CASES / "route.log"), 1)

    def test_log_without_antenna_check_fails(self):
        path = self.edited("route.log", "[INFO ANT-0002] Found", "[INFO ANT-0002] found")
        with self.assertRaisesRegex(ReportError, "no antenna check"):
            reports.antenna_violations(path)

    def test_markers_are_counted_with_multiplicity(self):
        self.assertEqual(reports.drc_violations(CASES / "drc.lyrdb"), 4)

    def test_empty_marker_database_is_clean(self):
        self.assertEqual(reports.drc_violations(CASES / "drc_clean.lyrdb"), 0)

    def test_truncated_marker_database_fails(self):
        path = self.edited("drc.lyrdb", " </items>\n</report-database>\n", "")
        with self.assertRaisesRegex(ReportError, "not a marker database"):
            reports.drc_violations(path)

    def test_missing_marker_database_fails(self):
        with self.assertRaisesRegex(ReportError, "missing"):
            reports.drc_violations(CASES / "none.lyrdb")


# ---------------------------------------------------------------- design
class Design(Edited):
    def test_known_area_and_cells(self):
        self.assertEqual(reports.design_area(CASES / "report.log"), (9220, 53))
        self.assertEqual(reports.cell_count(CASES / "report.json"), 929)

    def test_missing_area_fails(self):
        path = self.edited("report.log", "Design area", "Die area")
        with self.assertRaisesRegex(ReportError, "no design area"):
            reports.design_area(path)

    def test_garbled_metrics_fail(self):
        path = self.edited("report.json", '"finish__design__instance__count": 1154,', "1154,")
        with self.assertRaisesRegex(ReportError, "not JSON"):
            reports.cell_count(path)


if __name__ == "__main__":
    unittest.main()
