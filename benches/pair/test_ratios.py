import unittest
from pathlib import Path

import ratios

ROOT = Path(__file__).resolve().parents[2]
LOG = (ROOT / "tests" / "cases" / "pair_run.out").read_text()


def replaced(name, value, log=LOG):
    lines = []
    for line in log.splitlines():
        if line.split() and line.split()[0] == name:
            line = f"{name:<20}=  {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def without(name, log=LOG):
    return "\n".join(line for line in log.splitlines() if not (line.split() and line.split()[0] == name)) + "\n"


def figures(log):
    return dict(ratios.ratios(ratios.currents(log)))


class PairRatios(unittest.TestCase):
    def test_the_run_gives_every_row_its_figure(self):
        result = figures(LOG)
        self.assertAlmostEqual(result["dnup_low_over_high_01"], 21.30207 / 36731.80, places=9)
        self.assertAlmostEqual(result["dnup_low_over_high_10"], 21.30207 / 36731.79, places=9)
        self.assertAlmostEqual(result["updn_low_over_high_01"], 21.28431 / 36731.79, places=9)
        self.assertAlmostEqual(result["updn_low_over_high_10"], 21.29454 / 36731.79, places=9)
        self.assertAlmostEqual(result["dnup_low_over_lvt"], 21.30207 / ((57538.36 + 57538.35) / 2), places=9)

    def test_a_swapped_state_shows(self):
        swapped = replaced("dnup10_in0_pa", "3.673179e+04", replaced("dnup10_in1_pa", "2.130207e+01"))
        swapped = replaced("dnup10_in0_half_pa", "3.673179e+04", replaced("dnup10_in1_half_pa", "2.130207e+01", swapped))
        self.assertGreater(figures(swapped)["dnup_low_over_high_10"], 1000)
        self.assertLess(figures(swapped)["dnup_low_over_high_01"], 0.001)

    def test_the_worse_order_of_the_low_state_is_taken_either_way(self):
        for worse in ("dnup01", "dnup10"):
            log = replaced(f"{worse}_in0_pa", "30", replaced(f"{worse}_in0_half_pa", "30"))
            with self.subTest(worse=worse):
                result = figures(log)
                self.assertEqual(result["dnup_low_pa"], 30)
                self.assertAlmostEqual(result["dnup_low_over_lvt"], 30 / 57538.355, places=9)

    def test_the_lvt_stages_count_in_the_mean_of_both_states(self):
        for state in ("in0", "in1"):
            log = replaced(f"lvt_{state}_pa", "40000", replaced(f"lvt_{state}_half_pa", "40000"))
            with self.subTest(state=state):
                other = 57538.36 if state == "in1" else 57538.35
                self.assertAlmostEqual(figures(log)["lvt_mean_pa"], (40000 + other) / 2, places=6)

    def test_a_missing_measure_fails(self):
        names = [line.split()[0] for line in LOG.splitlines() if line.split() and line.split()[0].endswith("_pa")]
        self.assertEqual(len(names), 20)
        for name in names:
            with self.subTest(name=name), self.assertRaises(ratios.RatioError):
                ratios.currents(without(name))

    def test_a_failed_measure_fails(self):
        failed = without("updn10_in1_pa") + "Error: measure  updn10_in1_pa  find(AT) : out of interval\n" \
            " meas tran updn10_in1_pa find updn10_pa at=99n failed!\n"
        with self.assertRaises(ratios.RatioError):
            ratios.currents(failed)

    def test_a_garbled_value_fails(self):
        for value in ("nan", "inf", "failed", "2.1e+0x"):
            with self.subTest(value=value), self.assertRaises(ratios.RatioError):
                ratios.currents(replaced("dnup01_in0_pa", value))

    def test_no_leakage_fails(self):
        for value in ("0", "-2.130207e+01"):
            with self.subTest(value=value), self.assertRaises(ratios.RatioError):
                ratios.currents(replaced("dnup01_in0_pa", value, replaced("dnup01_in0_half_pa", value)))

    def test_a_current_that_moves_just_past_its_share_fails_either_way(self):
        end = 21.29454
        for half in (end * (1 + 0.0051), end * (1 - 0.0051)):
            with self.subTest(half=half), self.assertRaises(ratios.RatioError):
                ratios.currents(replaced("updn10_in1_half_pa", f"{half:.7e}"))
        for half in (end * (1 + 0.0049), end * (1 - 0.0049)):
            with self.subTest(half=half):
                ratios.currents(replaced("updn10_in1_half_pa", f"{half:.7e}"))

    def test_a_figure_printed_twice_with_two_values_fails(self):
        with self.assertRaises(ratios.RatioError):
            ratios.currents(LOG + "dnup01_in0_pa       =  2.2e+01\n")

    def test_the_post_fails_on_a_missing_log(self):
        self.assertEqual(ratios.main(["ratios.py", str(ROOT / "tests" / "cases" / "no_such.log")]), 1)


if __name__ == "__main__":
    unittest.main()
