import unittest

import figures
import kit_point
from figures import FigureError, parse_liberty


def table(index_1, index_2, rows):
    values = ", ".join(f'"{", ".join(str(v) for v in row)}"' for row in rows)
    return parse_liberty(
        f'library ("x") {{ cell_rise ("t") {{ index_1 ("{index_1}"); index_2 ("{index_2}"); values ({values}); }} }}'
    ).find("cell_rise")


class Between(unittest.TestCase):
    def test_ends_and_inside(self):
        self.assertEqual(figures.between([0.1, 0.2, 0.4], 0.1), (0, 0.0))
        self.assertEqual(figures.between([0.1, 0.2, 0.4], 0.4), (1, 1.0))
        index, share = figures.between([0.1, 0.2, 0.4], 0.3)
        self.assertEqual(index, 1)
        self.assertAlmostEqual(share, 0.5)

    def test_just_past_either_end_is_refused(self):
        for value in (0.0999, 0.4001):
            with self.assertRaises(FigureError):
                figures.between([0.1, 0.2, 0.4], value)


class AtPoint(unittest.TestCase):
    # 10 + 100 x slew + 1000 x load is bilinear, so the point gives it exactly
    def test_a_plane_is_met_between_entries(self):
        slews, loads = (0.01, 0.05, 0.2), (0.001, 0.01, 0.1)
        rows = [[10 + 100 * s + 1000 * l for l in loads] for s in slews]
        found = figures.at_point(table("0.01, 0.05, 0.2", "0.001, 0.01, 0.1", rows), 0.12, 0.08)
        self.assertAlmostEqual(found, 10 + 12 + 80)

    # the slew axis is the first index, so a table read the other way round gives another figure
    def test_axes_are_not_swapped(self):
        rows = [[1, 2], [3, 4]]
        self.assertAlmostEqual(figures.at_point(table("0.1, 0.2", "0.01, 0.02", rows), 0.2, 0.01), 3)
        self.assertAlmostEqual(figures.at_point(table("0.1, 0.2", "0.01, 0.02", rows), 0.1, 0.02), 2)

    def test_short_values_are_refused(self):
        with self.assertRaises(FigureError):
            figures.at_point(table("0.1, 0.2", "0.01, 0.02", [[1, 2]]), 0.15, 0.015)

    def test_point_past_the_table_is_refused(self):
        with self.assertRaises(FigureError):
            figures.at_point(table("0.1, 0.2", "0.01, 0.02", [[1, 2], [3, 4]]), 0.15, 0.021)


class Figures(unittest.TestCase):
    def test_missing_leakage_state_fails(self):
        library = parse_liberty("""library ("x") { cell ("c") {
            leakage_power () { value : 1; when : "A"; }
            pin ("A") { rise_capacitance : 0.01; fall_capacitance : 0.01; }
            pin ("Y") {
                timing () {
                    cell_rise ("t") { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
                    cell_fall ("t") { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
                    rise_transition ("t") { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
                    fall_transition ("t") { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
                }
                internal_power () {
                    rise_power ("t") { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
                    fall_power ("t") { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
                }
            }
        } }""")
        with self.assertRaises(FigureError) as raised:
            kit_point.figures(library, "c", 0.15, 0.015)
        self.assertIn("no leakage with !A", str(raised.exception))

    def test_missing_cell_fails(self):
        with self.assertRaises(FigureError):
            kit_point.figures(parse_liberty('library ("x") { cell ("c") { area : 1; } }'), "d", 0.1, 0.01)


if __name__ == "__main__":
    unittest.main()
