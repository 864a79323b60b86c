import unittest
from collections import Counter

import draw
import run

LISTING = """Loading "drc.tcl" from command line.
Reading "diagonal_430".
DRC style is now "drc(full)"
STYLE drc(full)
Loading DRC CIF style.
MARK 0.865um 1.485um 1.015um 1.625um Min. spacing between LVTN and HVTP < 0.74um (lvtn.9)
MARK 0.43um 0.72um 0.435um 0.775um Diffusion contact to gate < 0.055um (licon.11)
MARK 0.485um 0.55um 0.49um 0.72um Diffusion contact to gate < 0.055um (licon.11)
MARK 0.43um 0.72um 0.435um 0.775um Diffusion contact to gate < 0.055um (licon.11)
MARK 1.0um 1.2um 1.1um 1.3um Diffusion spacing < 0.27um (diff/tap.3)
DRC DONE
"""

CLEAN_LISTING = """STYLE drc(full)
Loading DRC CIF style.
No errors found.
DRC DONE
"""


def lyrdb(items, top="diagonal_650", categories=("lvtn.9", "hvtp.3")):
    declared = "".join(f"<category><name>{name}</name><description>{name}</description><categories/></category>"
                       for name in categories)
    listed = "".join(f"<item><tags/><category>'{name}'</category><cell>{top}</cell><visited>false</visited>"
                     f"<multiplicity>1</multiplicity><values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>"
                     for name in items)
    return (f'<?xml version="1.0" encoding="utf-8"?><report-database><description>SKY130 DRC runset</description>'
            f"<top-cell>{top}</top-cell><categories>{declared}</categories><cells/><items>{listed}</items>"
            f"</report-database>")


class Magic(unittest.TestCase):
    def test_counts_each_box_once(self):
        self.assertEqual(run.parse_magic(LISTING), Counter({"lvtn.9": 1, "licon.11": 2, "difftap.3": 1}))

    def test_clean_listing(self):
        self.assertEqual(run.parse_magic(CLEAN_LISTING), Counter())

    def test_rule_names(self):
        self.assertEqual(run.rule_of("poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)"),
                         "licon.9+psdm.5a")
        self.assertEqual(run.rule_of("N-Diffusion spacing to N-well < 0.34um (diff/tap.9)"), "difftap.9")
        self.assertTrue(run.rule_of("Some check without a rule").startswith("unnamed"))

    def test_unfinished_listing_fails(self):
        with self.assertRaises(run.StudyError):
            run.parse_magic(LISTING.replace("DRC DONE\n", ""))

    def test_other_style_fails(self):
        with self.assertRaises(run.StudyError):
            run.parse_magic(LISTING.replace("STYLE drc(full)", "STYLE drc(fast)"))

    def test_garbled_marker_fails(self):
        with self.assertRaises(run.StudyError):
            run.parse_magic(LISTING.replace("MARK 0.865um 1.485um", "MARK 0.865um"))

    def test_script_error_fails(self):
        with self.assertRaises(run.StudyError):
            run.parse_magic("STYLE drc(full)\nError: side_560 is not in side_560.gds\n")


class Lyrdb(unittest.TestCase):
    def test_items_by_category(self):
        declared, items = run.parse_lyrdb(lyrdb(["lvtn.9", "lvtn.9", "hvtp.3"]), "diagonal_650")
        self.assertEqual(declared, {"lvtn.9", "hvtp.3"})
        self.assertEqual(items, Counter({"lvtn.9": 2, "hvtp.3": 1}))

    def test_no_items(self):
        declared, items = run.parse_lyrdb(lyrdb([]), "diagonal_650")
        self.assertEqual(declared, {"lvtn.9", "hvtp.3"})
        self.assertEqual(items, Counter())

    def test_garbled_report_fails(self):
        text = lyrdb(["lvtn.9"])
        with self.assertRaises(run.StudyError):
            run.parse_lyrdb(text[:len(text) // 2], "diagonal_650")

    def test_report_without_items_fails(self):
        with self.assertRaises(run.StudyError):
            run.parse_lyrdb(lyrdb([]).replace("<items></items>", ""), "diagonal_650")

    def test_undeclared_category_fails(self):
        with self.assertRaises(run.StudyError):
            run.parse_lyrdb(lyrdb(["lvtn.3a"]), "diagonal_650")

    def test_report_on_another_cell_fails(self):
        with self.assertRaises(run.StudyError):
            run.parse_lyrdb(lyrdb([]), "side_555")


class OlderDeck(unittest.TestCase):
    def test_feol_switched_on(self):
        text = "BEOL    = true # back-end-of-line checks\nFEOL    = false # front-end-of-line checks\n"
        self.assertIn("FEOL    = true # front-end-of-line checks", run.switch_feol_on(text))

    def test_no_switch_fails(self):
        with self.assertRaises(run.StudyError):
            run.switch_feol_on("BEOL    = true\n")

    def test_two_switches_fail(self):
        with self.assertRaises(run.StudyError):
            run.switch_feol_on("FEOL = false\nFEOL = false\n")


def case(name, clean=False, catch=()):
    return run.Case(name, "diagonal", "point", 650, 600, None, clean, catch)


def findings(magic=(), mr=(), older=()):
    return {"magic": Counter(magic), "mr": Counter(mr), "older": Counter(older)}


class Judge(unittest.TestCase):
    def test_least_flagged_by_a_signoff_deck_fails(self):
        failures, _, _ = run.judge([case("a", clean=True)], {"a": findings(mr={"licon.3": 1})}, {})
        self.assertEqual(len(failures), 1)

    def test_least_flagged_by_the_older_deck_is_a_note(self):
        failures, _, notes = run.judge([case("a", clean=True)], {"a": findings(older={"lvtn.9": 2})}, {})
        self.assertEqual((failures, len(notes)), ([], 1))

    def test_step_below_caught_by_the_older_deck_passes(self):
        failures, missed, _ = run.judge([case("a", catch=("lvtn.9",))], {"a": findings(older={"lvtn.9": 1})}, {})
        self.assertEqual((failures, missed), ([], []))

    def test_step_below_caught_by_another_rule_fails(self):
        failures, _, _ = run.judge([case("a", catch=("lvtn.9",))], {"a": findings(magic={"difftap.3": 1})}, {})
        self.assertEqual(len(failures), 1)

    def test_listed_miss(self):
        failures, missed, _ = run.judge([case("a", catch=("licon.11",))], {"a": findings()}, {"a": "reason"})
        self.assertEqual((failures, [c.name for c in missed]), ([], ["a"]))

    def test_listed_miss_that_is_caught_fails(self):
        failures, _, _ = run.judge([case("a", catch=("licon.11",))], {"a": findings(magic={"licon.11": 1})},
                                   {"a": "reason"})
        self.assertEqual(len(failures), 1)

    def test_listed_miss_of_no_structure_fails(self):
        failures, _, _ = run.judge([], {}, {"gone": "reason"})
        self.assertEqual(len(failures), 1)


class Search(unittest.TestCase):
    def test_bracket_from_the_drawn_points(self):
        def probe(gap):
            raise AssertionError("no probe was needed")
        points = {655: (True, findings()), 435: (True, findings()), 430: (False, findings(magic={"lvtn.9": 1}))}
        least, below = run.search("diagonal", points, probe)
        self.assertEqual(least, 435)
        self.assertEqual(below["magic"], Counter({"lvtn.9": 1}))

    def test_bisection_below_the_drawn_points(self):
        probed = []

        def probe(gap):
            probed.append(gap)
            return findings() if gap >= 270 else findings(magic={"licon.11": 2})
        least, below = run.search("same_nfet", {280: (True, findings()), 275: (True, findings())}, probe)
        self.assertEqual(least, 270)
        self.assertEqual(below["magic"], Counter({"licon.11": 2}))
        self.assertEqual(probed[0], run.KINDS["same_nfet"].floor)

    def test_clean_floor_is_reported(self):
        least, below = run.search("same_nfet", {280: (True, findings())}, lambda gap: findings())
        self.assertEqual((least, below), (run.KINDS["same_nfet"].floor, None))


class Growth(unittest.TestCase):
    def test_sites_of_the_template_rule(self):
        rows = {row[0]: row for row in run.growth()}
        self.assertEqual(rows["rep_svtup_x8"][2:5:2], (19, 17))
        self.assertEqual(rows["rep_mix30_x8, one diffusion where the flavours meet"][2:5:2], (13, 12))
        self.assertEqual(rows["rep_mix30_x8, a diffusion for each flavour"][2:5:2], (14, 12))


class Drawing(unittest.TestCase):
    def test_kit_values_from_the_tech_crate(self):
        self.assertEqual(draw.LAYER["Lvtn"], (125, 44))
        self.assertEqual(draw.LAYER["Hvtp"], (78, 44))
        self.assertEqual(draw.RULE["LVTN_9"], 380)
        self.assertEqual(draw.RULE["LICON_11"], 55)

    def test_every_structure_has_its_gap(self):
        for case in run.cases():
            structure = case.build(case.name, run.gap_of(case))
            dx, dy = draw.gaps(structure)
            if case.dx is not None:
                self.assertEqual(dx, case.dx, case.name)
            if case.dy is not None:
                self.assertEqual(dy, case.dy, case.name)

    def test_implant_corners_of_the_diagonal(self):
        def apart(dx):
            structure = draw.stacked("d", "nfet_01v8_lvt", "pfet_01v8_hvt", 600, dx=dx)
            (lvtn,), (hvtp,) = structure.shapes["Lvtn"], structure.shapes["Hvtp"]
            return lvtn.distance(hvtp)
        self.assertGreaterEqual(apart(655), 380)
        self.assertLess(apart(650), 380)


if __name__ == "__main__":
    unittest.main()
