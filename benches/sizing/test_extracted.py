import contextlib
import io
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import extracted

chain = extracted.chain


def point(width, tplh, tphl):
    return {"width": width, "tplh": tplh * 1e-12, "tphl": tphl * 1e-12}


NETLIST = """* rep_case, extracted by Magic
.subckt rep_case A VGND VNB VPB VPWR Y
X0 Y__label1xt2 A__label0xt2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.81 as=0.08 ps=0.81 w=0.5 l=0.15
Rw0 A A__label0xt2 10
Rw1 Y Y__label1xt2 20
.ends rep_case
"""


class Crossing(unittest.TestCase):
    def test_falling_skew_in_either_order(self):
        points = [point(1.0, 110, 100), point(2.0, 100, 130)]
        for order in (points, points[::-1]):
            with self.subTest(first=order[0]["width"]):
                result = extracted.crossing(order)
                self.assertAlmostEqual(result["width"], 1.25)
                self.assertAlmostEqual(result["tplh"], 107.5e-12)
                self.assertAlmostEqual(result["tphl"], 107.5e-12)
                self.assertFalse(result["extrapolated"])

    def test_rising_skew_in_either_order(self):
        points = [point(1.0, 100, 130), point(2.0, 110, 100), point(3.0, 120, 90)]
        for order in (points, points[::-1]):
            with self.subTest(first=order[0]["width"]):
                result = extracted.crossing(order)
                self.assertAlmostEqual(result["width"], 1.75)
                self.assertFalse(result["extrapolated"])

    def test_zero_at_a_width(self):
        result = extracted.crossing([point(1.0, 110, 100), point(1.5, 105, 105), point(2.0, 100, 130)])
        self.assertEqual(result["width"], 1.5)
        self.assertFalse(result["extrapolated"])

    def test_no_sign_change_is_extrapolated(self):
        weak = extracted.crossing([point(1.0, 130, 100), point(2.0, 120, 105), point(3.0, 115, 110)])
        self.assertTrue(weak["extrapolated"])
        self.assertAlmostEqual(weak["width"], 3.5)
        strong = extracted.crossing([point(1.0, 100, 110), point(2.0, 95, 115), point(3.0, 90, 120)])
        self.assertTrue(strong["extrapolated"])
        self.assertAlmostEqual(strong["width"], 0.0)

    def test_two_sign_changes_fail(self):
        for points in ([point(1.0, 110, 100), point(2.0, 100, 110), point(3.0, 110, 100)],
                       [point(1.0, 105, 105), point(2.0, 100, 110), point(3.0, 110, 100)]):
            with self.subTest(points=points), self.assertRaises(extracted.StudyError):
                extracted.crossing(points)

    def test_one_width_fails(self):
        with self.assertRaises(extracted.StudyError):
            extracted.crossing([point(1.0, 110, 100)])


def parabola(widths, vertex):
    return [point(width, 100 + 40 * (width - vertex) ** 2 + 5, 100 + 40 * (width - vertex) ** 2 - 5)
            for width in widths]


class LeastMean(unittest.TestCase):
    def test_vertex_in_either_order(self):
        points = parabola([1.0, 1.5, 2.0, 3.0], 1.7)
        for order in (points, points[::-1]):
            with self.subTest(first=order[0]["width"]):
                result = extracted.least_mean(order)
                self.assertAlmostEqual(result["width"], 1.7)
                self.assertAlmostEqual(result["mean"], 100e-12)

    def test_least_at_an_end_has_no_vertex(self):
        below = extracted.least_mean(parabola([1.0, 1.5, 2.0], 0.5))
        self.assertEqual((below["width"], below["beyond"], below["end"]), (None, "below", 1.0))
        above = extracted.least_mean(parabola([1.0, 1.5, 2.0], 2.5))
        self.assertEqual((above["width"], above["beyond"], above["end"]), (None, "above", 2.0))


class SpeedAndSkew(unittest.TestCase):
    # the kit's tpd is 100 ps, so a tpd in ps is its ratio in hundredths
    points = [point(1.0, 112, 104), point(2.0, 100, 100), point(3.0, 90, 102)]

    def test_speed_row_just_held_or_missed(self):
        for speed_max, expected in ((1.0801, 1.0), (1.0799, 1.0 + 0.0001 / 0.08)):
            with self.subTest(speed_max=speed_max):
                self.assertAlmostEqual(extracted.fastest_enough(self.points, 100e-12, speed_max), expected)
        self.assertIsNone(extracted.fastest_enough(self.points, 100e-12, 0.95))

    def test_equal_edges_where_the_speed_row_holds(self):
        equal = point(1.5, 104, 104)
        self.assertEqual(extracted.target(equal, self.points, 100e-12, 1.05, 10)[0], 1.5)

    def test_narrowest_fast_enough_width_otherwise(self):
        equal = point(1.5, 106, 106)
        width, _ = extracted.target(equal, self.points, 100e-12, 1.02, 10)
        self.assertAlmostEqual(width, 1.75)

    def test_skew_row_just_past_fails(self):
        equal = point(1.5, 106, 106)
        # at 1.75 um tplh is 103 and tphl 101 ps, a skew of 1.96 %
        self.assertAlmostEqual(extracted.target(equal, self.points, 100e-12, 1.02, 1.97)[0], 1.75)
        with self.assertRaises(extracted.StudyError):
            extracted.target(equal, self.points, 100e-12, 1.02, 1.95)

    def test_no_fast_enough_width_fails(self):
        with self.assertRaises(extracted.StudyError):
            extracted.target(point(1.5, 106, 106), self.points, 100e-12, 0.95, 10)

    def test_width_outside_the_sweep_fails(self):
        with self.assertRaises(extracted.StudyError):
            extracted.at_width(self.points, 3.5)


class Choice(unittest.TestCase):
    def test_kept_sites_or_present_width(self):
        self.assertEqual(extracted.choose(1.48, 1.44, 11, 11), 1.48)
        self.assertEqual(extracted.choose(2.80, 2.37, 14, 12), 2.37)
        self.assertEqual(extracted.choose(0.95, 0.96, 8, 8), 0.95)

    def test_grid(self):
        self.assertEqual(extracted.on_grid(1.4814), 1.48)
        self.assertEqual(extracted.on_grid(1.4851), 1.49)
        self.assertEqual(extracted.on_grid(1.4814, up=True), 1.49)
        self.assertEqual(extracted.on_grid(1.48, up=True), 1.48)


class Sites(unittest.TestCase):
    def test_rule_against_the_drawn_cells(self):
        for width, band, pitch, sites in ((2.37, 2.47, 0.46, 12), (1.44, 2.47, 0.69, 11), (0.96, 2.47, 0.69, 8),
                                          (3.61, 2.19, 0.46, 19), (2.80, 2.47, 0.46, 14), (0.84, 2.47, 0.69, 8)):
            with self.subTest(width=width):
                self.assertEqual(extracted.sites_by_rule(width, 10, band, pitch), sites)

    def test_template_lines(self):
        text = "# pulldown pullup band_um\nband nfet_01v8 pfet_01v8_hvt 2.470\n# cell band_sites strip_sites\n" \
               "cell rep_a 12 17\ncell rep_b 8 10\n"
        self.assertEqual(extracted.parse_sites(text), {"rep_a": 12, "rep_b": 8})
        for bad in ("cell rep_a 12\n", "cell rep_a twelve 17\n", "band nfet_01v8 pfet_01v8_hvt 2.470\n"):
            with self.subTest(bad=bad), self.assertRaises(extracted.StudyError):
                extracted.parse_sites(bad)

    def test_mismatch_fails(self):
        with contextlib.redirect_stdout(io.StringIO()):
            extracted.check_sites("rep_a", 12, 12)
            with self.assertRaises(extracted.StudyError):
                extracted.check_sites("rep_a", 13, 12)


SCHEMATIC = """* rep_case: inverting repeater, two fingers
.subckt rep_case A Y VGND VNB VPB VPWR
* finger 0
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.37 l=0.15
* finger 1
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.44 l=0.35
.ends
"""

FINGERS = [{"flavour": "hvt", "half": "lower", "pulldown": [0.5], "pullup": 2.37},
           {"flavour": "lvt", "half": "upper", "pulldown": [0.5], "pullup": 1.44}]


class Schematic(unittest.TestCase):
    def test_renamed_at_the_widths(self):
        fingers = extracted.with_widths({"fingers": FINGERS}, {"hvt": 2.8})
        text = extracted.schematic("rep_case", SCHEMATIC, "rep_case_w2800", fingers)
        self.assertIn(".subckt rep_case_w2800 A Y VGND VNB VPB VPWR\n", text)
        self.assertIn("XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.8 l=0.15\n", text)
        self.assertIn("XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.44 l=0.35\n", text)
        self.assertIn("XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n", text)
        self.assertNotIn(".subckt rep_case A", text)

    def test_pullups_must_match_the_fingers(self):
        missing = SCHEMATIC.replace("XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.44 l=0.35\n", "")
        extra = SCHEMATIC.replace(".ends", "XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.44 l=0.35\n.ends")
        twice = SCHEMATIC.replace("XP1 Y", "XP0 Y")
        for text in (missing, extra, twice):
            with self.subTest(text=text), self.assertRaises(extracted.StudyError):
                extracted.schematic("rep_case", text, "rep_case_w2800", FINGERS)

    def test_plan_reads_back(self):
        import tomllib
        text = extracted.plan_text({"hvt": {"pulldown": "nfet_01v8", "pullup": "pfet_01v8_hvt"}},
                                   [("rep_case_w2800", extracted.with_widths({"fingers": FINGERS}, {"hvt": 2.8}))])
        data = tomllib.loads(text)
        self.assertEqual(data["cell"][0]["name"], "rep_case_w2800")
        self.assertEqual([finger["pullup"] for finger in data["cell"][0]["fingers"]], [2.8, 1.44])

    def test_limit_rows(self):
        rows = '[[spec]]\nname = "a_speed"\nmax = 1.05\n\n[[spec]]\nname = "a_skew"\nunit = "%"\n'
        self.assertEqual(extracted.limit(rows, "a_speed"), 1.05)
        for name in ("a_skew", "b_speed"):
            with self.subTest(name=name), self.assertRaises(extracted.StudyError):
                extracted.limit(rows, name)


class Checks(unittest.TestCase):
    def test_tt_band_edges(self):
        for ratio, passes in ((0.69, False), (0.71, True), (1.39, True), (1.41, False)):
            with self.subTest(ratio=ratio), contextlib.redirect_stdout(io.StringIO()):
                if passes:
                    extracted.check_tt(extracted.SIZING_TPHL * ratio)
                else:
                    with self.assertRaises(extracted.StudyError):
                        extracted.check_tt(extracted.SIZING_TPHL * ratio)

    def test_ss_band_edges(self):
        tt = extracted.sizing.hand_delays(0.5, 2.37)["tphl_ramp"]
        ss = extracted.sizing.hand_delays(0.5, 2.37, extracted.SS_DEVICES)["tphl_ramp"]
        self.assertGreater(ss, tt)
        for ratio, passes in ((0.69, False), (0.71, True), (1.39, True), (1.41, False)):
            with self.subTest(ratio=ratio), contextlib.redirect_stdout(io.StringIO()):
                if passes:
                    extracted.check_ss(100e-12, 100e-12 * ss / tt * ratio, 2.37)
                else:
                    with self.assertRaises(extracted.StudyError):
                        extracted.check_ss(100e-12, 100e-12 * ss / tt * ratio, 2.37)

    def test_widths_against_the_schematic(self):
        extracted.check_widths("hvt", 2.37 * 1.39, None)
        for equal, least in ((2.37 * 1.41, None), (2.37, 3.19 * 0.69)):
            with self.subTest(equal=equal, least=least), self.assertRaises(extracted.StudyError):
                extracted.check_widths("hvt", equal, least)


class Runs(unittest.TestCase):
    """Extraction and sessions with signoff and ngspice stood in for."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        for module, name, value in ((extracted, "RUNS", self.root / "build"), (chain, "ROOT", self.root)):
            patcher = mock.patch.object(module, name, value)
            patcher.start()
            self.addCleanup(patcher.stop)

    def signoff(self, returncode=0, netlist=NETLIST):
        def run(command, **_):
            if returncode == 0 and netlist is not None:
                folder = self.root / command[command.index("--to") + 1]
                folder.mkdir(parents=True, exist_ok=True)
                (folder / f"{command[3]}.spice").write_text(netlist)
            return subprocess.CompletedProcess(command, returncode, "", "" if returncode == 0 else "magic failed\n")
        return mock.patch.object(chain.subprocess, "run", run)

    def test_extraction_read(self):
        with self.signoff():
            ports, netlist = extracted.extracted("rep_case", "config.toml")
        self.assertEqual(ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        self.assertTrue(netlist.exists())

    def test_failed_extraction_fails(self):
        with self.signoff(returncode=1), self.assertRaises(chain.ChainError) as caught:
            extracted.extracted("rep_case", "config.toml")
        self.assertIn("rep_case: the rc extraction exited with 1: magic failed", str(caught.exception))

    def test_extraction_without_a_netlist_fails(self):
        with self.signoff(netlist=None), self.assertRaises(chain.ChainError):
            extracted.extracted("rep_case", "config.toml")

    def test_extraction_without_resistors_or_of_another_cell_fails(self):
        for text in (NETLIST.replace("Rw0 A A__label0xt2 10\nRw1 Y Y__label1xt2 20\n", ""),
                     NETLIST.replace("rep_case", "rep_other")):
            with self.subTest(text=text), self.signoff(netlist=text), self.assertRaises(extracted.StudyError):
                extracted.extracted("rep_case", "config.toml")

    def test_stale_or_missing_layout_fails(self):
        def envat(arguments):
            folder = self.root / arguments[arguments.index("--out") + 1] / "gds"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "rep_a.gds").write_bytes(b"drawn now")
        built = self.root / "build" / "gds"
        built.mkdir(parents=True)
        with mock.patch.object(extracted, "ROOT", self.root), mock.patch.object(extracted, "envat", envat):
            with self.assertRaises(extracted.StudyError) as caught:
                extracted.current(["rep_a"])
            self.assertIn("no build/gds/rep_a.gds", str(caught.exception))
            (built / "rep_a.gds").write_bytes(b"drawn before")
            with self.assertRaises(extracted.StudyError) as caught:
                extracted.current(["rep_a"])
            self.assertIn("not what library/cells.toml draws now", str(caught.exception))
            (built / "rep_a.gds").write_bytes(b"drawn now")
            extracted.current(["rep_a"])

    def test_kit_c_extraction_renamed(self):
        kit = NETLIST.replace("rep_case", extracted.KIT).replace("Rw0 A A__label0xt2 10\nRw1 Y Y__label1xt2 20\n", "")
        with self.signoff(netlist=kit):
            _, netlist = extracted.extracted_c(extracted.KIT)
        self.assertEqual(chain.subcircuit(netlist.read_text())[0], extracted.KIT_C)
        with self.signoff(netlist=NETLIST.replace("rep_case", extracted.KIT)), \
                self.assertRaises(extracted.StudyError):
            extracted.extracted_c(extracted.KIT)

    def test_one_failed_extraction_fails_the_study_by_name(self):
        def work(cell):
            if cell == "rep_b":
                raise chain.ChainError("rep_b: the rc extraction exited with 1: magic failed")
            return cell
        with self.assertRaises(extracted.StudyError) as caught:
            extracted.pooled(work, {"rep_a": ("rep_a",), "rep_b": ("rep_b",), "rep_c": ("rep_c",)})
        self.assertEqual(str(caught.exception), "rep_b: the rc extraction exited with 1: magic failed")

    def ngspice(self, lines):
        def run(command, stdout=None, **_):
            stdout.write("\n".join(lines + [chain.SENTINEL]) + "\n")
            return subprocess.CompletedProcess(command, 0)
        return mock.patch.object(chain.subprocess, "run", run)

    def session(self):
        netlists = {cell: (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], self.root / f"{cell}.spice")
                    for cell in ("rep_a", "rep_b")}
        return extracted.session("sweep", "ss", ["rep_a", "rep_b"], netlists, ".subckt hop near far\n.ends")

    def measures(self, cell, tphl="1.2e-10"):
        return [f"tplh_{cell} = 1.1e-10 targ= 4.0e-10 trig= 2.9e-10",
                f"tphl_{cell} = {tphl} targ= 1.4e-09 trig= 1.28e-09"]

    def test_session_read(self):
        with self.ngspice(self.measures("rep_a") + self.measures("rep_b")):
            results, _ = self.session()
        self.assertEqual(results["rep_b"]["tphl"], 1.2e-10)
        deck = (self.root / "build" / "sweep_ss" / "chain.sp").read_text()
        self.assertIn("sky130.lib.spice ss\n", deck)
        self.assertIn(".param vdd=1.6\n.temp 100\n", deck)

    def test_missing_measure_fails(self):
        with self.ngspice(self.measures("rep_a") + self.measures("rep_b")[:1]), \
                self.assertRaises(chain.ChainError) as caught:
            self.session()
        self.assertIn("tphl_rep_b is missing", str(caught.exception))

    def test_failed_measure_fails(self):
        failed = " .meas tran tphl_rep_a trig v(dut_in_rep_a) val=0.8 rise=1 targ v(dut_far_rep_a) val=0.8 fall=1 failed!"
        for lines in (self.measures("rep_a")[:1] + [failed] + self.measures("rep_b"),
                      self.measures("rep_a", tphl="failed") + self.measures("rep_b")):
            with self.subTest(lines=lines), self.ngspice(lines), self.assertRaises(chain.ChainError) as caught:
                self.session()
            self.assertIn("tphl_rep_a failed", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
