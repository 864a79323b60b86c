import contextlib
import io
import unittest

import run

A_RESISTORS = """Rw0 A A__label0xn1 10
Rw1 A__label0xn1 A__label0xt2 20"""

Y_RESISTORS = """Rw2 Y Y__label1xn1 30
Rw3 Y__label1xn1 Y__label1xt2 40"""

BODY = """X0 VPWR A__label0xt2 Y__label1xt2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12 pd=1.1 as=0.12 ps=1.1 w=0.79 l=0.15
X1 Y__label1xn1 A__label0xt2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.81 as=0.08 ps=0.81 w=0.5 l=0.15
Cw0 A__label0xn1 Y__label1xt2 1e-16
Cw1 Y__label1xn1 Y__label1xt2 2e-16
Cw2 A__label0xn1 A__label0xt2 3e-16"""


def netlist(*parts):
    return "\n".join([".subckt cell A Y VGND VNB VPB VPWR", *parts, ".ends cell"]) + "\n"


def log(values, sentinel=True):
    lines = ["  Measurements for Transient Analysis"]
    for name, value, target in values:
        lines.append(f"{name}              =  {value} targ=  {target} trig=  1.0e-10")
    if sentinel:
        lines.append(run.SENTINEL)
    return "\n".join(lines) + "\n"


GOOD = [("tplh_c", "1.07e-10", "3.7e-10"), ("tphl_c", "1.08e-10", "1.36e-09")]


class KeepResistors(unittest.TestCase):
    def lines(self, text):
        return [line for line in text.splitlines() if line]

    def test_one_net_kept_in_either_order(self):
        for order in ((A_RESISTORS, Y_RESISTORS), (Y_RESISTORS, A_RESISTORS)):
            text = netlist(*order, BODY)
            with self.subTest(first=order[0].split()[0]):
                kept = self.lines(run.keep_resistors(text, {"A"}))
                self.assertEqual([line.split()[0] for line in kept if line.startswith("Rw")], ["Rw0", "Rw1"])
                self.assertIn("X0 VPWR A__label0xt2 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12 pd=1.1 as=0.12 "
                              "ps=1.1 w=0.79 l=0.15", kept)
                self.assertIn("Cw0 A__label0xn1 Y 1e-16", kept)
                self.assertIn("Cw2 A__label0xn1 A__label0xt2 3e-16", kept)
                self.assertFalse(any(line.startswith("Cw1") for line in kept))
                self.assertFalse(any("Y__label" in line for line in kept))

                kept = self.lines(run.keep_resistors(text, {"Y"}))
                self.assertEqual([line.split()[0] for line in kept if line.startswith("Rw")], ["Rw2", "Rw3"])
                self.assertIn("X1 Y__label1xn1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.81 as=0.08 "
                              "ps=0.81 w=0.5 l=0.15", kept)
                self.assertIn("Cw1 Y__label1xn1 Y__label1xt2 2e-16", kept)
                self.assertFalse(any(line.startswith("Cw2") for line in kept))
                self.assertFalse(any("A__label" in line for line in kept))

    def test_no_net_kept_leaves_the_ports(self):
        shorted = run.keep_resistors(netlist(A_RESISTORS, Y_RESISTORS, BODY), set())
        self.assertNotIn("Rw", shorted)
        self.assertNotIn("__label", shorted)
        self.assertEqual(run.subcircuit(shorted), ("cell", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]))

    def test_resistor_across_two_nets_fails(self):
        with self.assertRaises(run.ChainError):
            run.keep_resistors(netlist("Rw9 A__label0xn1 Y__label1xn1 5", BODY), {"A"})

    def test_resistor_nets(self):
        self.assertEqual(run.resistor_nets(netlist(A_RESISTORS, Y_RESISTORS, BODY)), {"A", "Y"})
        self.assertEqual(run.resistor_nets(netlist(BODY)), set())

    def test_continuation_lines_are_joined(self):
        text = netlist("Rw0 A__label0xn1", "+ A__label0xt2 10", BODY)
        self.assertIn("Rw0 A__label0xn1 A__label0xt2 10", run.keep_resistors(text, {"A"}))


class Rename(unittest.TestCase):
    def test_head_and_end_renamed(self):
        text = run.rename(netlist(BODY) + "xother a b cell\n", "cell", "cell_rc_a")
        self.assertTrue(text.startswith(".subckt cell_rc_a A Y VGND VNB VPB VPWR\n"))
        self.assertIn(".ends cell_rc_a\n", text)
        self.assertIn("xother a b cell\n", text)
        self.assertIn("sky130_fd_pr__nfet_01v8", text)

    def test_other_subcircuit_fails(self):
        with self.assertRaises(run.ChainError):
            run.rename(netlist(BODY), "rep_hvt_x8", "rep_hvt_x8_c")

    def test_subcircuit_count(self):
        with self.assertRaises(run.ChainError):
            run.subcircuit(netlist(BODY) + netlist(BODY))


class Parse(unittest.TestCase):
    def test_reads_the_measures(self):
        results = run.parse("cell", log(GOOD), "log", ["c"])
        self.assertEqual(results["c"]["tphl"], 1.08e-10)
        self.assertEqual(results["c"]["tplh_at"], 3.7e-10)

    def test_missing_sentinel_fails(self):
        with self.assertRaises(run.ChainError):
            run.parse("cell", log(GOOD, sentinel=False), "log", ["c"])

    def test_failed_measure_fails(self):
        failed = log(GOOD[:1]).replace(run.SENTINEL, " .meas tran tphl_c trig v(a) val=0.9 rise=1 targ v(b) "
                                                      "val=0.9 fall=1 failed!\n" + run.SENTINEL)
        for text in (failed, log([GOOD[0], ("tphl_c", "failed", "1e-9")])):
            with self.subTest(text=text), self.assertRaises(run.ChainError) as caught:
                run.parse("cell", text, "log", ["c"])
            self.assertIn("tphl_c failed", str(caught.exception))

    def test_missing_measure_fails(self):
        with self.assertRaises(run.ChainError):
            run.parse("cell", log(GOOD), "log", ["c", "rc"])

    def test_empty_log_fails(self):
        for text in ("", run.SENTINEL + "\n"):
            with self.subTest(text=text), self.assertRaises(run.ChainError):
                run.parse("cell", text, "log", ["c"])


class Edges(unittest.TestCase):
    def test_rising_output_in_the_rising_half(self):
        results = run.parse("cell", log(GOOD), "log", ["c"])
        run.edges_in_order("cell", results)

    def test_swapped_edges_fail(self):
        swapped = [("tplh_c", "1.08e-10", "1.36e-09"), ("tphl_c", "1.07e-10", "3.7e-10")]
        with self.assertRaises(run.ChainError):
            run.edges_in_order("cell", run.parse("cell", log(swapped), "log", ["c"]))


class Check(unittest.TestCase):
    def test_band_edges(self):
        for ratio, passes in ((0.69, False), (0.71, True), (1.39, True), (1.41, False)):
            results = {run.CHECK_CELL: {"c": {"tphl": run.SIZING_TPHL * ratio}}}
            with self.subTest(ratio=ratio), contextlib.redirect_stdout(io.StringIO()):
                if passes:
                    run.check(results)
                else:
                    with self.assertRaises(run.ChainError):
                        run.check(results)


class Deck(unittest.TestCase):
    def test_ports_connect_by_name(self):
        text = run.chain("sky130_fd_sc_hd__inv_8_c", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "c")
        self.assertIn("xdut_c dut_in_c vgnd_c vgnd_c vpwr_c vpwr_c dut_out_c sky130_fd_sc_hd__inv_8_c", text)

    def test_unknown_port_fails(self):
        with self.assertRaises(run.ChainError):
            run.chain("cell_c", ["A", "Y", "VGND", "VGND_1"], "c")

    def test_hop_read_from_the_sizing_chain(self):
        hop = run.hop_subcircuit(run.SIZING_CHAIN.read_text())
        self.assertTrue(hop.startswith(".subckt hop near far"))
        self.assertEqual(sum(line.startswith("r") for line in hop.splitlines()), 10)


if __name__ == "__main__":
    unittest.main()
