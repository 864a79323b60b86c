import contextlib
import re
import io
import unittest

import run


def log(points, sentinel=True):
    lines = []
    for wp, tplh, tphl in points:
        lines.append(f"point wn=0.50 wp={wp}")
        lines.append(f"tplh = {tplh} targ= 1 trig= 0")
        lines.append(f"tphl = {tphl} targ= 1 trig= 0")
        lines.append("tr_in = 1.0e-10")
        lines.append("tf_in = 1.2e-10")
    if sentinel:
        lines.append(run.SENTINEL)
    return "\n".join(lines)


def sweep(points):
    return [{"wn": 0.5, "wp": wp, "tplh": tplh, "tphl": tphl, "tr_in": 1e-10, "tf_in": 1.2e-10}
            for wp, tplh, tphl in points]


class Parse(unittest.TestCase):
    def test_reads_every_point(self):
        points = run.parse("hvt", log([(1.0, 2e-10, 1e-10), (2.0, 1e-10, 2e-10)]), "log")
        self.assertEqual([p["wp"] for p in points], [1.0, 2.0])
        self.assertEqual(points[1]["tphl"], 2e-10)

    def test_missing_sentinel_fails(self):
        with self.assertRaises(run.SizingError):
            run.parse("hvt", log([(1.0, 2e-10, 1e-10)], sentinel=False), "log")

    def test_missing_measure_fails(self):
        text = log([(1.0, 2e-10, 1e-10)]).replace("tphl = 1e-10 targ= 1 trig= 0\n", "")
        with self.assertRaises(run.SizingError):
            run.parse("hvt", text, "log")

    def test_failed_measure_fails(self):
        text = log([(1.0, 2e-10, 1e-10)]).replace("tphl = 1e-10", "tphl = failed")
        with self.assertRaises(run.SizingError):
            run.parse("hvt", text, "log")

    def test_empty_log_fails(self):
        with self.assertRaises(run.SizingError):
            run.parse("hvt", run.SENTINEL, "log")


class EqualEdges(unittest.TestCase):
    def test_crossing_is_interpolated(self):
        equal = run.equal_edges(sweep([(1.0, 3e-10, 1e-10), (2.0, 1e-10, 3e-10)]))
        self.assertAlmostEqual(equal["wp"], 1.5)
        self.assertFalse(equal["extrapolated"])

    def test_no_crossing_is_marked(self):
        equal = run.equal_edges(sweep([(1.0, 3e-10, 1e-10), (2.0, 2e-10, 1e-10)]))
        self.assertTrue(equal["extrapolated"])
        self.assertAlmostEqual(equal["wp"], 3.0)


class Fastest(unittest.TestCase):
    def test_least_mean_in_either_order(self):
        low_first = run.fastest(sweep([(1.0, 3e-10, 3e-10), (2.0, 1e-10, 1e-10), (3.0, 2e-10, 2e-10)]))
        high_first = run.fastest(sweep([(1.0, 2e-10, 2e-10), (2.0, 1e-10, 1e-10), (3.0, 3e-10, 3e-10)]))
        self.assertLess(low_first["wp"], 2.5)
        self.assertGreater(low_first["wp"], 2.0)
        self.assertLess(high_first["wp"], 2.0)
        self.assertGreater(high_first["wp"], 1.5)

    def test_least_at_an_end_is_reported(self):
        self.assertEqual(run.fastest(sweep([(1.0, 1e-10, 1e-10), (2.0, 2e-10, 2e-10), (3.0, 3e-10, 3e-10)])), "below")
        self.assertEqual(run.fastest(sweep([(1.0, 3e-10, 3e-10), (2.0, 2e-10, 2e-10), (3.0, 1e-10, 1e-10)])), "above")


class Skew(unittest.TestCase):
    def test_either_edge_slower(self):
        self.assertAlmostEqual(run.skew({"tplh": 110e-12, "tphl": 90e-12}), 20.0)
        self.assertAlmostEqual(run.skew({"tplh": 90e-12, "tphl": 110e-12}), 20.0)


class Gates(unittest.TestCase):
    def test_just_over_the_band_takes_another_gate(self):
        self.assertEqual(run.gates(2.47, 2.47), 10)
        self.assertEqual(run.gates(2.475, 2.47), 11)

    def test_gate_under_the_least_width_is_refused(self):
        self.assertEqual(run.gates(0.042, 2.47), 1)
        self.assertEqual(run.gates(0.041, 2.47), None)


class Template(unittest.TestCase):
    TEXT = "# pulldown pullup band_um\nband nfet_01v8_lvt pfet_01v8_hvt 2.190\n# cell band_sites strip_sites\ncell rep_a 12 17\n"

    def test_reads_the_bands(self):
        bands = run.parse_template(self.TEXT)
        self.assertEqual(bands, {("nfet_01v8_lvt", "pfet_01v8_hvt"): 2.19})
        self.assertEqual(run.band_of("svtup", bands), 2.19)

    def test_pair_missing_from_the_template_fails(self):
        with self.assertRaises(run.SizingError):
            run.band_of("hvt", run.parse_template(self.TEXT))

    def test_garbled_template_fails(self):
        for text in ("band nfet_01v8 pfet_01v8_hvt\n", "band nfet_01v8 pfet_01v8_hvt wide\n", "strip a b 1.0\n", "# only\n"):
            with self.subTest(text=text), self.assertRaises(run.SizingError):
                run.parse_template(text)

    def test_flavour_devices_come_from_its_deck(self):
        self.assertEqual(run.devices("svtdn"), ("nfet_01v8", "pfet_01v8_lvt"))


class HandCheck(unittest.TestCase):
    def equal_at(self, ratio):
        wp = 2.37
        hand = run.hand_delays(run.MAIN_WN, wp)
        return {"wp": wp, "extrapolated": False, "tphl": hand["tphl_ramp"] * ratio, "tplh": hand["tphl_ramp"] * ratio,
                "tr_in": 1e-10, "tf_in": 1e-10}

    def edges(self):
        first, last = run.hand_delays(run.MAIN_WN, 0.84), run.hand_delays(run.MAIN_WN, 5.0)
        return sweep([(0.84, first["tplh"], first["tphl"]), (5.0, last["tplh"], last["tphl"])])

    def test_band_edges(self):
        for ratio, status in ((0.69, 1), (0.71, 0), (1.39, 0), (1.41, 1)):
            with self.subTest(ratio=ratio):
                with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                    self.assertEqual(run.hand_check(self.equal_at(ratio), self.edges()), status)

    def test_swapped_edges_fail(self):
        swapped = [dict(point, tplh=point["tphl"], tphl=point["tplh"]) for point in self.edges()]
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(run.hand_check(self.equal_at(1.0), swapped), 1)

    def test_extrapolated_point_fails(self):
        equal = dict(self.equal_at(1.0), extrapolated=True)
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(run.hand_check(equal, self.edges()), 1)


if __name__ == "__main__":
    unittest.main()


class Decks(unittest.TestCase):
    # a width set on an included file's .param line would override the deck's own, as it once did
    def test_widths_have_one_definition(self):
        folder = run.BENCH
        params = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)
        defined = {}
        for path in sorted(folder.glob("*.sp")):
            names = []
            for line in params.findall(path.read_text()):
                names += [item.split("=")[0].strip().lower() for item in line.split() if "=" in item]
            defined[path.name] = names
        for shared in ("chain.sp", "cell.sp", "sweep.sp"):
            self.assertFalse({"wn", "wp"} & set(defined[shared]), f"{shared} defines {defined[shared]}")
        for deck in ("hvt.sp", "lvt.sp", "svtup.sp", "svtdn.sp"):
            self.assertEqual(sorted(n for n in defined[deck] if n in ("wn", "wp")), ["wn", "wp"], deck)
        self.assertEqual(defined["mix30.sp"].count("wn"), 1)
