#!/usr/bin/env python3
# ============================================================================
# test_logic_flow.py  Known-answer tests of the logic and flow benches
# ============================================================================
import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))
sys.path.insert(0, str(ROOT / "flow"))
import run_bench  # noqa: E402
import run_flow  # noqa: E402
import write_spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
FLOW = CASES / "flow"
LOGIC = CASES / "logic"


# ============================================================================
# Logic bench
# ============================================================================
class LogicCounts(unittest.TestCase):
    def test_known(self):
        text = (LOGIC / "known.log").read_text()
        self.assertEqual(run_bench.read_counts(text), (2, 7))

    def test_bad_outputs_fail(self):
        for case in ("no_unknowns", "garbled", "short", "twice"):
            with self.subTest(case=case):
                with self.assertRaises(run_bench.BenchError):
                    run_bench.read_counts((LOGIC / f"{case}.log").read_text())

    def test_no_iverilog_fails_without_figures(self):
        output = io.StringIO()
        with mock.patch.dict(os.environ, {"PATH": "/nonexistent"}), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = run_bench.main([str(ROOT / "build" / "logic_tests")])
        self.assertEqual(status, 1)
        self.assertIn("iverilog is not on PATH", output.getvalue())
        self.assertNotIn("failures =", output.getvalue())


# ============================================================================
# Flow reports
# ============================================================================
class FlowSlack(unittest.TestCase):
    def test_known(self):
        slack = run_flow.read_slack((FLOW / "slack_known.log").read_text())
        self.assertAlmostEqual(slack["setup", "slow"], 3.3446343, places=6)
        self.assertAlmostEqual(slack["hold", "fast"], 0.1119882, places=6)
        values = run_flow.figures(slack, {"route_drc": 0})
        self.assertAlmostEqual(values["setup_slack_ns"], 3.3446343, places=6)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.1119882, places=6)
        self.assertEqual(values["violations"], 0)

    def test_worst_in_both_orders(self):
        slack = run_flow.read_slack((FLOW / "slack_swapped.log").read_text())
        values = run_flow.figures(slack, {})
        self.assertAlmostEqual(values["setup_slack_ns"], 2.0, places=9)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.1, places=9)

    def test_negative_kept(self):
        slack = run_flow.read_slack((FLOW / "slack_negative.log").read_text())
        values = run_flow.figures(slack, {})
        self.assertAlmostEqual(values["setup_slack_ns"], -0.5, places=9)
        self.assertAlmostEqual(values["hold_slack_ns"], -0.03, places=9)

    def test_bad_reports_fail(self):
        for case in ("missing", "garbled", "unconstrained", "twice"):
            with self.subTest(case=case):
                with self.assertRaises(run_flow.FlowError):
                    run_flow.read_slack((FLOW / f"slack_{case}.log").read_text())


class FlowViolations(unittest.TestCase):
    def test_known(self):
        folder = FLOW / "known"
        counts = run_flow.violations(folder / "logs", folder / "reports")
        self.assertEqual(counts, {"route_drc": 2, "antenna_nets": 1, "antenna_pins": 1,
                                  "max_slew": 3, "max_cap": 0, "max_fanout": 0,
                                  "klayout_drc": 4})
        self.assertEqual(run_flow.figures({(check, corner): 1.0 for check in ("setup", "hold")
                                           for corner in run_flow.CORNERS},
                                          counts)["violations"], 11)

    def test_empty_reports_count_zero(self):
        self.assertEqual(run_flow.count_route_drc(""), 0)
        self.assertEqual(run_flow.count_lyrdb((FLOW / "lyrdb_empty.lyrdb").read_text()), 0)

    def test_bad_reports_fail(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.count_lyrdb((FLOW / "lyrdb_garbled.lyrdb").read_text())
        for case in ("disagree", "missing"):
            with self.subTest(case=case):
                with self.assertRaises(run_flow.FlowError):
                    run_flow.violations(FLOW / case / "logs", FLOW / case / "reports")

    def test_metric_not_a_count(self):
        for value in (None, -1, 1.5, "0", True):
            with self.subTest(value=value):
                with self.assertRaises(run_flow.FlowError):
                    run_flow.read_metric({"count": value}, "count")
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_metric({}, "count")


# ============================================================================
# Netlist written back
# ============================================================================
# Wire capacitance of three nets, as the flow's extraction lists them. The
# test writes it and the DEF below at run time, so that no layout or
# extraction output is committed.
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "sokvar_ctrl"
*C_UNIT 1 PF

*NAME_MAP
*1 pd
*2 pd_b
*3 tg[3]

*PORTS
pd I
pd_b O
tg[3] O

*D_NET *1 0.007
*D_NET *2 0.0012
*D_NET *3 0.0025
"""

# Placed components, as the flow's DEF lists them
DEF = """VERSION 5.8 ;
DESIGN sokvar_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 5 ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 2300 2720 ) N ;
    - FILLER_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 3680 2720 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 4140 2720 ) N ;
    - _0_ sky130_fd_sc_hd__inv_1 + PLACED ( 4600 2720 ) N ;
    - _1_ sky130_fd_sc_hd__and4b_1 + PLACED ( 6440 2720 ) N ;
END COMPONENTS
END DESIGN
"""

# final.v with one slip each: an unknown cell, an open pin, a missing port
BAD_NETLISTS = {
    "cell": [("sky130_fd_sc_hd__inv_1 _0_", "sky130_fd_sc_hd__inv_7 _0_")],
    "open": [(".A(pd),\n    .Y(pd_b)", ".A(),\n    .Y(pd_b)")],
    "port": [("module sokvar_ctrl (idle,", "module sokvar_ctrl ("), (" output idle;\n", "\n")],
}


class WriteSpice(unittest.TestCase):
    def setUp(self):
        self.kit = FLOW / "netlist" / "cells.spice"
        self.folder = FLOW / "netlist"
        self.scratch = tempfile.TemporaryDirectory()
        self.addCleanup(self.scratch.cleanup)
        self.spef = Path(self.scratch.name) / "final.spef"
        self.spef.write_text(SPEF)
        self.def_file = Path(self.scratch.name) / "final.def"
        self.def_file.write_text(DEF)

    def write(self, netlist, spef=None):
        return write_spice.write_spice(netlist, self.def_file,
                                       spef or self.spef, self.kit)

    def test_known(self):
        text, logic, physical = self.write(self.folder / "final.v")
        self.assertEqual((logic, physical), (2, 1))
        lines = text.splitlines()
        self.assertIn(".subckt sokvar_ctrl vdd vss pd tmux_en tmux_sel1 tmux_sel0 trim4 "
                      "trim3 trim2 trim1 trim0", lines)
        self.assertIn("+ pd_b tg0 tg1 tg2 tg3 tgb0 tgb1 tgb2 tgb3 idle", lines)
        self.assertIn("+ tr0 tr1 tr2 tr3 tr4 trb0 trb1 trb2 trb3 trb4", lines)
        self.assertIn("X_0_ pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1", lines)
        self.assertIn("X_1_ pd tmux_sel1 tmux_sel0 tmux_en vss vss vdd vdd tg3 "
                      "sky130_fd_sc_hd__and4b_1", lines)
        self.assertIn("XDECAP_1 vss vss vdd vdd sky130_fd_sc_hd__decap_3", lines)
        self.assertFalse(any("TAP_1" in line or "FILLER" in line for line in lines))
        self.assertIn(["Cw_tg3", "tg3", "vss", "2.50f"], [line.split() for line in lines])
        self.assertIn(["Cw_pd", "pd", "vss", "7.00f"], [line.split() for line in lines])
        self.assertIn(["Ccw_trb0", "trb0", "vss", "5f", "$", "about", "30", "um", "of", "met1",
                       "to", "the", "tree"], [line.split() for line in lines])

    def test_ports_follow_the_macro(self):
        text = (ROOT / "spice" / "sokvar.spice").read_text().replace("\n+", " ")
        instance = next(line.split() for line in text.splitlines()
                        if line.startswith("Xctrl "))
        self.assertEqual(instance[-1], "sokvar_ctrl")
        self.assertEqual(instance[1:-1], write_spice.PORTS)

    def test_bad_netlists_fail(self):
        good = (self.folder / "final.v").read_text()
        for case, slips in BAD_NETLISTS.items():
            with self.subTest(case=case):
                text = good
                for old, new in slips:
                    self.assertIn(old, text)
                    text = text.replace(old, new, 1)
                netlist = Path(self.scratch.name) / f"final_{case}.v"
                netlist.write_text(text)
                with self.assertRaises(write_spice.NetlistError):
                    self.write(netlist)

    def test_spef_without_unit_fails(self):
        spef = Path(self.scratch.name) / "no_unit.spef"
        spef.write_text(SPEF.replace("*C_UNIT 1 PF\n", ""))
        with self.assertRaises(write_spice.NetlistError):
            self.write(self.folder / "final.v", spef)


if __name__ == "__main__":
    unittest.main()
