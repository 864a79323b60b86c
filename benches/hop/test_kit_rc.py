import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import kit_rc

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
CELL = "sky130_fd_sc_hd__inv_8"


def case():
    return (CASES / "kit_inv_rc.spice").read_text()


class KitRc(unittest.TestCase):
    def test_the_subcircuit_takes_a_name_of_its_own(self):
        text = kit_rc.renamed(case(), CELL, "kit_inv_8_rc")
        self.assertIn(".subckt kit_inv_8_rc A VGND VNB VPB VPWR Y\n", text)
        self.assertIn(".ends kit_inv_8_rc\n", text)
        self.assertNotIn(f".subckt {CELL}", text)
        self.assertEqual(text.count("\nRw"), case().count("\nRw"))

    def test_names_follow_the_kit_cell(self):
        self.assertEqual(kit_rc.own_name("sky130_fd_sc_hd__inv_16"), "kit_inv_16_rc")
        for wrong in ("nokit__inv_8", "sky130_fd_sc_hd__"):
            with self.assertRaises(kit_rc.KitError):
                kit_rc.own_name(wrong)

    def test_a_netlist_without_resistors_is_refused(self):
        capacitance_only = "\n".join(line for line in case().splitlines() if not line.startswith("Rw"))
        with self.assertRaises(kit_rc.KitError) as caught:
            kit_rc.renamed(capacitance_only, CELL, "kit_inv_8_rc")
        self.assertIn("no resistor", str(caught.exception))

    def test_another_cell_or_a_garbled_netlist_is_refused(self):
        for text in (case().replace(CELL, "sky130_fd_sc_hd__inv_4"), case() + case(),
                     case().replace(f".ends {CELL}", ""), ""):
            with self.assertRaises(kit_rc.KitError):
                kit_rc.renamed(text, CELL, "kit_inv_8_rc")

    def test_a_missing_extraction_fails_and_leaves_no_old_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            extracted, out = Path(folder, "extracted"), Path(folder, "kit")
            extracted.mkdir()
            out.mkdir()
            (extracted / f"{CELL}.spice").write_text(case())
            stale = out / "kit_inv_16_rc.spice"
            stale.write_text("* from an earlier run\n")
            err = io.StringIO()
            with redirect_stdout(io.StringIO()), redirect_stderr(err):
                status = kit_rc.main([str(extracted), str(out), CELL, "sky130_fd_sc_hd__inv_16"])
            self.assertEqual(status, 1)
            self.assertIn("sky130_fd_sc_hd__inv_16: missing", err.getvalue())
            self.assertFalse(stale.exists())
            self.assertTrue((out / "kit_inv_8_rc.spice").is_file())


if __name__ == "__main__":
    unittest.main()
