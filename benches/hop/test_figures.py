import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import figures

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"

# round figures for every chain: the cell, rep_lvt_x8, rep_hvt_x8, the kit inverter on rc and on c
RAW = {
    "": (110.0, 90.0, 2.0, 6.0, 400.0, -20.0),
    "lvt_": (120.0, 120.0, 0.1, 99.9, 500.0, -40.0),
    "hvt_": (100.0, 140.0, 0.02, 0.04, 380.0, -10.0),
    "kit_": (180.0, 120.0, 0.03, 0.05, 300.0, -8.0),
    "kit_c_": (150.0, 110.0, 0.03, 0.05, 300.0, -8.0),
}
NAMES = ("tplh_ps", "tphl_ps", "leak_in0_nw", "leak_in1_nw", "energy_rise_fj", "energy_fall_fj")


def run_log(raw=RAW, sentinel=True):
    lines = ["No. of Data Rows : 641", "rise_cell           =  1.100000e-10 targ=  4.6e-10 trig=  3.5e-10"]
    for prefix, values in raw.items():
        lines += [f"{prefix}{name} = {value:.10e}" for name, value in zip(NAMES, values)]
    if sentinel:
        lines.append(figures.SENTINEL)
    return "\n".join(lines) + "\n"


def with_chain(prefix, **changed):
    raw = dict(RAW)
    values = dict(zip(NAMES, raw[prefix]))
    values.update(changed)
    raw[prefix] = tuple(values[name] for name in NAMES)
    return raw


def derived(text):
    return figures.derived_figures(figures.raw_figures(text))


class Figures(unittest.TestCase):
    def test_means_and_ratios_of_a_complete_log(self):
        result = derived(run_log())
        self.assertAlmostEqual(result["tpd_ps"], 100.0)
        self.assertAlmostEqual(result["skew_pct"], 20.0)
        self.assertAlmostEqual(result["leak_nw"], 4.0)
        self.assertAlmostEqual(result["energy_fj"], 190.0)
        self.assertAlmostEqual(result["kit_c_tpd_ps"], 130.0)
        self.assertAlmostEqual(result["tpd_over_kit"], 100.0 / 150.0)
        self.assertAlmostEqual(result["tpd_over_kit_c"], 100.0 / 130.0)
        self.assertAlmostEqual(result["tpd_over_lvt"], 100.0 / 120.0)
        self.assertAlmostEqual(result["tpd_over_midway"], 100.0 / 120.0)
        self.assertAlmostEqual(result["leak_over_lvt"], 4.0 / 50.0)
        self.assertAlmostEqual(result["energy_over_kit"], 190.0 / 146.0)

    def test_a_run_log_of_the_deck_reads(self):
        result = derived((CASES / "hop_run.out").read_text())
        for name in ("tpd_over_kit", "tpd_over_kit_c", "tpd_over_lvt", "tpd_over_midway", "leak_over_lvt",
                     "energy_over_kit", "skew_pct", "kit_skew_pct"):
            self.assertGreater(result[name], 0.0, name)

    def test_skew_is_the_same_whichever_edge_is_slower(self):
        slow_rise = derived(run_log(with_chain("", tplh_ps=130.0, tphl_ps=100.0)))
        slow_fall = derived(run_log(with_chain("", tplh_ps=100.0, tphl_ps=130.0)))
        self.assertAlmostEqual(slow_rise["skew_pct"], 100.0 * 30.0 / 115.0)
        self.assertAlmostEqual(slow_fall["skew_pct"], slow_rise["skew_pct"])
        self.assertAlmostEqual(figures.skew_pct(100.0, 100.0), 0.0)

    def test_midway_is_the_same_whichever_reference_is_slower(self):
        lvt_slower = with_chain("lvt_", tplh_ps=160.0, tphl_ps=160.0)
        lvt_slower["hvt_"] = RAW["lvt_"][:2] + RAW["hvt_"][2:]
        hvt_slower = with_chain("hvt_", tplh_ps=160.0, tphl_ps=160.0)
        for raw in (lvt_slower, hvt_slower):
            self.assertAlmostEqual(derived(run_log(raw))["tpd_over_midway"], 100.0 / 140.0)

    def test_each_missing_measure_fails_naming_it(self):
        for prefix in RAW:
            for name in NAMES:
                text = "\n".join(line for line in run_log().splitlines() if not line.startswith(f"{prefix}{name} ="))
                with self.assertRaises(figures.HopError) as caught:
                    derived(text)
                self.assertEqual(caught.exception.args, (prefix + name, "missing"))

    def test_a_failed_measure_of_ngspice_fails(self):
        with self.assertRaises(figures.HopError) as caught:
            derived((CASES / "hop_failed_measure.out").read_text())
        self.assertEqual(caught.exception.args, ("kit_tplh_ps", "missing"))

    def test_a_garbled_or_repeated_value_fails(self):
        log = run_log()
        for broken in (log.replace("tplh_ps = 1.1", "tplh_ps = x1.1", 1),
                       log.replace("hvt_energy_fall_fj = -1.0", "hvt_energy_fall_fj = nan", 1),
                       log.replace("kit_leak_in1_nw = 5", "kit_leak_in1_nw = inf", 1),
                       log + "lvt_tphl_ps = 1.2e+02\n"):
            with self.assertRaises(figures.HopError):
                derived(broken)

    def test_a_delay_or_leakage_that_is_not_positive_fails(self):
        for prefix, changed in (("", {"tplh_ps": 0.0}), ("kit_c_", {"tphl_ps": -1.0}),
                                ("hvt_", {"leak_in0_nw": 0.0}), ("lvt_", {"energy_rise_fj": -500.0})):
            with self.assertRaises(figures.HopError):
                derived(run_log(with_chain(prefix, **changed)))

    def test_a_negative_falling_energy_is_kept(self):
        self.assertAlmostEqual(derived(run_log())["hvt_energy_fj"], 185.0)

    def test_a_kit_energy_that_is_not_positive_fails(self):
        with self.assertRaises(figures.HopError) as caught:
            derived(run_log(with_chain("kit_", energy_rise_fj=8.0, energy_fall_fj=-8.0)))
        self.assertEqual(caught.exception.args[0], "energy_over_kit")

    def test_a_log_without_the_closing_line_fails(self):
        with self.assertRaises(figures.HopError):
            derived(run_log(sentinel=False))


class Main(unittest.TestCase):
    def run_main(self, arguments, environment):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = figures.main(arguments, environment)
        return status, out.getvalue(), err.getvalue()

    def test_prints_every_figure_as_name_and_number(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "run.log").write_text(run_log())
            status, out, err = self.run_main(["hop_mix30_x8"], {"SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "ss"})
        self.assertEqual((status, err), (0, ""))
        lines = dict(line.split(" = ") for line in out.splitlines())
        self.assertEqual(len(lines), 26)
        self.assertAlmostEqual(float(lines["tpd_over_kit"]), 100.0 / 150.0, places=5)
        self.assertIn("kit_c_energy_fj", lines)

    def test_a_failure_names_bench_corner_and_measure(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "run.log").write_text(run_log().replace("lvt_tphl_ps", "lvt_tphl"))
            status, out, err = self.run_main(["hop_svtdn_x8"], {"SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "ss"})
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertEqual(err.strip(), "hop_svtdn_x8 at ss: lvt_tphl_ps: missing")

    def test_a_missing_log_or_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out, err = self.run_main(["hop_lvt_x8"], {"SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt"})
        self.assertEqual((status, out), (1, ""))
        self.assertIn("run.log", err)
        status, out, err = self.run_main(["hop_lvt_x8"], {"SIGNOFF_CORNER": "tt"})
        self.assertEqual((status, out), (1, ""))
        self.assertIn("SIGNOFF_DIR", err)


if __name__ == "__main__":
    unittest.main()
