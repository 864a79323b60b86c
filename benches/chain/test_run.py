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

    def test_corner_sets_section_supply_and_temperature(self):
        tt = "\n".join(run.head("title", [], ".subckt hop near far\n.ends"))
        self.assertIn("sky130.lib.spice tt\n", tt)
        self.assertIn(".param vdd=1.8\n.temp 25\n", tt)
        ss = run.deck("cell", [("rc", "cell_rc", ["A", "Y"], "cell_rc.spice")], ".subckt hop near far\n.ends", "ss")
        self.assertIn("sky130.lib.spice ss\n", ss)
        self.assertIn(".param vdd=1.6\n.temp 100\n", ss)
        with self.assertRaises(run.ChainError):
            run.head("title", [], "", "ff")

    def test_hop_read_from_the_sizing_chain(self):
        hop = run.hop_subcircuit(run.SIZING_CHAIN.read_text())
        self.assertTrue(hop.startswith(".subckt hop near far"))
        self.assertEqual(sum(line.startswith("r") for line in hop.splitlines()), 10)


CONTACT_SUFFIXES = [suffix for _, suffix, _ in run.CONTACT_POINTS]


def contact_log(drop=(), replace=None):
    values = []
    for suffix in CONTACT_SUFFIXES:
        values += [(f"tplh_{suffix}", "1.12e-10", "3.3e-10"), (f"tphl_{suffix}", "1.1e-10", "1.32e-09")]
    values = [value for value in values if value[0] not in drop]
    if replace:
        values = [replace.get(value[0], value) for value in values]
    return log(values)


class Contacts(unittest.TestCase):
    def parse(self, text):
        results = run.parse(run.CONTACTS, text, "log", CONTACT_SUFFIXES)
        run.edges_in_order(run.CONTACTS, results)
        return results

    def test_every_point_read(self):
        results = self.parse(contact_log())
        self.assertEqual(sorted(results), sorted(CONTACT_SUFFIXES))
        self.assertEqual(len(CONTACT_SUFFIXES), 5)

    def test_missing_measure_fails(self):
        for name in ("tplh_none", "tphl_wide_drains"):
            with self.subTest(name=name), self.assertRaises(run.ChainError) as caught:
                self.parse(contact_log(drop={name}))
            self.assertIn(f"{name} is missing", str(caught.exception))

    def test_failed_measure_fails(self):
        reported = contact_log(drop={"tphl_band_sources"}).replace(
            run.SENTINEL, " .meas tran tphl_band_sources trig v(dut_in_band_sources) val=0.9 rise=1 "
                          "targ v(dut_far_band_sources) val=0.9 fall=1 failed!\n" + run.SENTINEL)
        valued = contact_log(replace={"tphl_band_sources": ("tphl_band_sources", "failed", "1.32e-09")})
        for text in (reported, valued):
            with self.subTest(text=text[-200:]), self.assertRaises(run.ChainError) as caught:
                self.parse(text)
            self.assertIn("tphl_band_sources failed", str(caught.exception))

    def test_missing_point_fails(self):
        with self.assertRaises(run.ChainError) as caught:
            self.parse(contact_log(drop={"tplh_gates", "tphl_gates"}))
        self.assertIn("_gates is missing", str(caught.exception))

    def test_missing_sentinel_fails(self):
        with self.assertRaises(run.ChainError):
            self.parse(contact_log().replace(run.SENTINEL, ""))

    def test_swapped_edges_fail(self):
        swapped = {"tplh_diffusion": ("tplh_diffusion", "1.1e-10", "1.32e-09"),
                   "tphl_diffusion": ("tphl_diffusion", "1.12e-10", "3.3e-10")}
        with self.assertRaises(run.ChainError) as caught:
            self.parse(contact_log(replace=swapped))
        self.assertIn("tplh_diffusion ends at", str(caught.exception))

        late = {"tphl_wide_drains": ("tphl_wide_drains", "1.1e-10", "2.3e-09")}
        with self.assertRaises(run.ChainError) as caught:
            self.parse(contact_log(replace=late))
        self.assertIn("tphl_wide_drains ends at", str(caught.exception))


class ContactDeck(unittest.TestCase):
    def setUp(self):
        self.text = run.contact_deck(run.hop_subcircuit(run.SIZING_CHAIN.read_text()))

    def finger(self, suffix):
        lines = self.text.splitlines()
        start = lines.index(f".subckt finger_{suffix} A VGND VNB VPB VPWR Y")
        return lines[start + 1:lines.index(".ends", start)]

    def test_every_point_measured_once(self):
        for suffix in CONTACT_SUFFIXES:
            for edge in ("tplh", "tphl"):
                with self.subTest(suffix=suffix, edge=edge):
                    self.assertEqual(self.text.count(f".meas tran {edge}_{suffix} "), 1)
        self.assertEqual(self.text.count("tran 1p"), 1)
        self.assertEqual(self.text.count(".lib "), 1)
        self.assertIn("set num_threads=1", self.text)

    def test_resistors_of_each_point(self):
        resistors = {suffix: {line.split()[0]: float(line.split()[3]) for line in self.finger(suffix) if line.startswith("r")}
                     for suffix in CONTACT_SUFFIXES}
        self.assertEqual(resistors["none"], {})
        self.assertAlmostEqual(resistors["diffusion"]["rsn"], 1850 / 14, places=3)
        self.assertAlmostEqual(resistors["diffusion"]["rdn"], 1850 / 6, places=3)
        self.assertAlmostEqual(resistors["diffusion"]["rsp"], 5850 / 42, places=3)
        self.assertAlmostEqual(resistors["diffusion"]["rdp"], 5850 / 35, places=3)
        self.assertEqual(sorted(resistors["gates"]), ["rdn", "rdp", "rgn", "rgp", "rsn", "rsp"])
        self.assertAlmostEqual(resistors["gates"]["rgp"], 224.13, places=3)
        self.assertEqual(resistors["band_sources"], {"rsp": resistors["diffusion"]["rsp"]})
        self.assertAlmostEqual(resistors["wide_drains"]["rdn"], 1850 / 14, places=3)
        self.assertEqual({k: v for k, v in resistors["wide_drains"].items() if k != "rdn"},
                         {k: v for k, v in resistors["diffusion"].items() if k != "rdn"})

    def test_devices_at_the_drawn_widths(self):
        for suffix in CONTACT_SUFFIXES:
            devices = [line for line in self.finger(suffix) if line.startswith("x")]
            with self.subTest(suffix=suffix):
                self.assertEqual(len(devices), 2)
                self.assertIn(" sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ", devices[0])
                self.assertIn(" sky130_fd_pr__pfet_01v8_hvt w=2.37 l=0.15 ", devices[1])
        self.assertEqual(self.finger("none")[0].split()[1:5], ["Y", "A", "VGND", "VNB"])
        self.assertEqual(self.finger("gates")[-2].split()[1:5], ["dn", "gn", "sn", "VNB"])

    def test_widths_not_left_to_a_parameter(self):
        self.assertNotIn("wp", self.text)
        self.assertNotIn("wn", self.text)

    def test_unknown_terminal_fails(self):
        with self.assertRaises(run.ChainError):
            run.finger("finger_x", {"bn": 10.0})


class CheckContacts(unittest.TestCase):
    def results(self, tplh, tphl):
        return {"none": {"tplh": run.SIZING_TPLH * tplh, "tphl": run.SIZING_TPHL * tphl}}

    def test_band_edges(self):
        for ratio, passes in ((0.969, False), (0.971, True), (1.029, True), (1.031, False)):
            for tplh, tphl in ((ratio, 1.0), (1.0, ratio)):
                with self.subTest(tplh=tplh, tphl=tphl), contextlib.redirect_stdout(io.StringIO()):
                    if passes:
                        run.check_contacts(self.results(tplh, tphl))
                    else:
                        with self.assertRaises(run.ChainError):
                            run.check_contacts(self.results(tplh, tphl))

    def test_one_edge_out_in_either_order(self):
        for tplh, tphl, edge in ((1.07, 0.99, "tplh"), (0.99, 1.07, "tphl")):
            with self.subTest(edge=edge), contextlib.redirect_stdout(io.StringIO()):
                with self.assertRaises(run.ChainError) as caught:
                    run.check_contacts(self.results(tplh, tphl))
                self.assertIn(f"{edge} of point none", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
