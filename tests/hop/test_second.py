import contextlib
import io
import unittest
from pathlib import Path
from unittest import mock

import second

ROOT = Path(__file__).resolve().parents[2]
LOG = (ROOT / "tests" / "cases" / "hop_hvt_x8_tt.out").read_text()
FIGURES = second.hop_figures(LOG)
VDD = 1.8


def replaced(name, value, log=LOG):
    return "\n".join(f"{name} = {value}" if line.split() and line.split()[0] == name else line
                     for line in log.splitlines()) + "\n"


NETLIST = """* a two-finger case
.subckt case A Y VGND VNB VPB VPWR
X0 VGND A__label0xt1 Y__label1xt1 VNB sky130_fd_pr__nfet_01v8 ad=0.24 pd=1.46 as=0.145 ps=1.08 w=0.5 l=0.15
X1 Y__label1xt2 A__label0xt2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.4 pd=2.7 as=0.36735 ps=2.68 w=2.37 l=0.15
Rw0 Y Y__label1xt1 10
Cw0 Y__label1xt1 A__label0xt1 1e-16
Cw1 Y VGND 2e-16
Cw2 Y__label1xt2 Y 5e-16
.ends
"""


class HopLog(unittest.TestCase):
    def test_the_log_gives_the_cell_under_test(self):
        self.assertEqual(FIGURES, {"tplh_ps": 124.391, "tphl_ps": 119.23, "leak_in0_nw": 0.00109353,
                                   "leak_in1_nw": 0.0208185, "energy_rise_fj": 507.225, "energy_fall_fj": -29.8202})

    def test_reference_chains_are_not_taken_for_the_cell(self):
        log = "kit_tplh_ps = 1\nlvt_energy_rise_fj = 2\n" + LOG
        self.assertEqual(second.hop_figures(log), FIGURES)

    def test_a_missing_figure_fails(self):
        for name in second.WANTED:
            log = "\n".join(line for line in LOG.splitlines() if not line.startswith(name + " "))
            with self.subTest(name=name), self.assertRaises(second.SecondError):
                second.hop_figures(log)

    def test_a_garbled_or_failed_figure_fails(self):
        for value in ("nan", "inf", "failed", "1.2.3", ""):
            with self.subTest(value=value), self.assertRaises(second.SecondError):
                second.hop_figures(replaced("tphl_ps", value))

    def test_a_figure_printed_twice_with_two_values_fails(self):
        with self.assertRaises(second.SecondError):
            second.hop_figures(LOG + "tplh_ps = 130\n")

    def test_a_missing_log_fails(self):
        with mock.patch.object(second, "RUN_LOG", ROOT / "tests" / "cases" / "no_such.out"), \
                contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(second.main(), 1)
        self.assertIn("no_such.out", errors.getvalue())


class Energy(unittest.TestCase):
    receiver, drain = 0.0373, 0.0196

    def hand(self):
        return (second.WIRE_PF + self.receiver + self.drain) * VDD * VDD * 1e3

    def test_the_run_passes(self):
        second.energy(FIGURES["energy_rise_fj"], FIGURES["energy_fall_fj"], self.receiver, self.drain, VDD)

    def test_a_rising_edge_just_past_the_share_fails_either_way(self):
        for share in (1.301, 0.699):
            with self.subTest(share=share), self.assertRaises(second.SecondError):
                second.energy(self.hand() * share, 10, self.receiver, self.drain, VDD)
        for share in (1.299, 0.701):
            with self.subTest(share=share):
                second.energy(self.hand() * share, 10, self.receiver, self.drain, VDD)

    def test_a_falling_edge_just_past_its_share_fails_either_sign(self):
        rise = self.hand()
        for fall in (0.101 * rise, -0.101 * rise):
            with self.subTest(fall=fall), self.assertRaises(second.SecondError):
                second.energy(rise, fall, self.receiver, self.drain, VDD)
        for fall in (0.099 * rise, -0.099 * rise):
            with self.subTest(fall=fall):
                second.energy(rise, fall, self.receiver, self.drain, VDD)

    def test_swapped_edges_fail(self):
        with self.assertRaises(second.SecondError):
            second.energy(FIGURES["energy_fall_fj"], FIGURES["energy_rise_fj"], self.receiver, self.drain, VDD)

    def test_a_factor_of_2_fails(self):
        for factor in (2, 0.5):
            with self.subTest(factor=factor), self.assertRaises(second.SecondError):
                second.energy(FIGURES["energy_rise_fj"] * factor, FIGURES["energy_fall_fj"], self.receiver, self.drain, VDD)


class DrainCapacitance(unittest.TestCase):
    def test_the_case_by_hand(self):
        junction, overlap, wires = second.drain_capacitance(NETLIST, VDD)
        n, p = second.DEVICES[second.NFET], second.DEVICES[second.PFET]
        expected = (0.145e-12 * second.swing(*n["area"], VDD) + (1.08 - 0.5) * 1e-6 * second.swing(*n["side"], VDD)
                    + 0.5e-6 * second.swing(*n["gate"], VDD)
                    + 0.4e-12 * second.swing(*p["area"], VDD) + (2.7 - 2.37) * 1e-6 * second.swing(*p["side"], VDD)
                    + 2.37e-6 * second.swing(*p["gate"], VDD))
        self.assertAlmostEqual(junction, expected, delta=1e-21)
        self.assertAlmostEqual(overlap, 2 * (0.5e-6 * n["cgdo"] + 2.37e-6 * p["cgdo"]), delta=1e-21)
        self.assertAlmostEqual(wires, 2 * 1e-16 + 2e-16, delta=1e-21)

    def test_a_junction_over_the_swing_is_under_its_zero_bias_figure(self):
        self.assertLess(second.swing(1.0, 0.44, 0.729, VDD), 1.0)
        self.assertAlmostEqual(second.swing(1.0, 0.44, 0.729, 1e-9), 1.0, places=6)

    def test_a_device_without_its_figures_is_refused(self):
        for case in (NETLIST.replace("w=0.5 l=0.15", "w=0.42 l=0.15"), NETLIST.replace("nfet_01v8 ", "nfet_01v8_lvt "),
                     "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X1"))):
            with self.subTest(case=case.splitlines()[2]), self.assertRaises(second.SecondError):
                second.drain_capacitance(case, VDD)

    def test_a_device_with_no_side_on_y_is_refused(self):
        with self.assertRaises(second.SecondError):
            second.drain_capacitance(NETLIST.replace("Y__label1xt1 VNB", "VGND VNB"), VDD)


class Leakage(unittest.TestCase):
    alone = {"in0": 0.001097, "in1": 0.02081}

    def test_the_run_passes(self):
        second.leakage(FIGURES, self.alone)

    def test_each_state_just_past_the_share_fails_either_way(self):
        for state in ("in0", "in1"):
            for share in (1.201, 0.799):
                figures = dict(FIGURES, **{f"leak_{state}_nw": self.alone[state] * share})
                with self.subTest(state=state, share=share), self.assertRaises(second.SecondError):
                    second.leakage(figures, self.alone)
            for share in (1.199, 0.801):
                figures = dict(FIGURES, **{f"leak_{state}_nw": self.alone[state] * share})
                with self.subTest(state=state, share=share):
                    second.leakage(figures, self.alone)

    def test_swapped_states_fail(self):
        figures = dict(FIGURES, leak_in0_nw=FIGURES["leak_in1_nw"], leak_in1_nw=FIGURES["leak_in0_nw"])
        with self.assertRaises(second.SecondError):
            second.leakage(figures, self.alone)

    def test_per_um_times_the_drawn_width(self):
        kinds = second.off_devices(NETLIST)
        self.assertEqual(kinds[second.NFET][:2], (0.5, 0.5))
        result = second.alone_leakage(kinds, {"off_n": 1e-13, "off_p": 2.37e-12}, VDD)
        self.assertAlmostEqual(result["in0"], 1e-13 / 0.5 * 0.5 * VDD * 1e9, places=12)
        self.assertAlmostEqual(result["in1"], 2.37e-12 / 2.37 * 2.37 * VDD * 1e9, places=12)

    def test_no_current_fails(self):
        kinds = second.off_devices(NETLIST)
        for currents in ({"off_n": 0.0, "off_p": 1e-12}, {"off_n": 1e-13, "off_p": -1e-12}):
            with self.subTest(currents=currents), self.assertRaises(second.SecondError):
                second.alone_leakage(kinds, currents, VDD)

    def test_the_deck_holds_each_off_device_at_its_drawn_width(self):
        with mock.patch.dict("os.environ", {"PDK_ROOT": "/pdk"}):
            deck = second.alone_deck(second.off_devices(NETLIST), {"process": "tt", "temp": 25, "vdd": VDD})
        self.assertIn("xoff_n n_vdd 0 0 n_bulk sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 pd=1.08", deck)
        self.assertIn("xoff_p 0 p_vdd p_vdd p_bulk sky130_fd_pr__pfet_01v8_hvt w=2.37 l=0.15 ad=0.4 pd=2.7", deck)
        self.assertIn("xoff_n_unit n_unit_vdd 0 0 n_unit_bulk sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.16", deck)
        self.assertIn("voff_p_bulk p_bulk 0 1.8", deck)
        self.assertIn("let off_p = -i(voff_p) - i(voff_p_bulk)", deck)
        self.assertIn("option gmin=1e-15", deck)

    def test_the_devices_alone_need_the_kit(self):
        with mock.patch.dict("os.environ", {}, clear=True), self.assertRaises(second.SecondError):
            second.alone_deck(second.off_devices(NETLIST), {"process": "tt", "temp": 25, "vdd": VDD})


TIMER_LOG = """arrival rise in 0.0
arrival rise x0/A 0.0
arrival rise x0/Y 0.1008
arrival rise x1/A 0.1130
arrival rise x1/Y 0.2112
arrival rise x2/A 0.2235
arrival rise far 0.3175
arrival fall x1/A 0.1003
arrival fall x2/A 0.2143
""" + second.SENTINEL + "\n"


class Timer(unittest.TestCase):
    def test_a_rising_far_end_is_tplh(self):
        result = second.timer_delays(TIMER_LOG)
        self.assertAlmostEqual(result["tplh"], 110.5, places=6)
        self.assertAlmostEqual(result["tphl"], 114.0, places=6)

    def test_a_missing_arrival_fails(self):
        for line in ("arrival rise x1/A 0.1130", "arrival fall x2/A 0.2143"):
            with self.subTest(line=line), self.assertRaises(second.SecondError):
                second.timer_delays(TIMER_LOG.replace(line + "\n", ""))

    def test_the_run_passes(self):
        second.delays(FIGURES, second.timer_delays(TIMER_LOG))

    def test_each_edge_just_past_the_share_fails_either_way(self):
        for name in ("tplh", "tphl"):
            for share in (1.201, 0.799):
                timer = {"tplh": 124.391, "tphl": 119.23}
                timer[name] *= share
                with self.subTest(name=name, share=share), self.assertRaises(second.SecondError):
                    second.delays(FIGURES, timer)
            for share in (1.199, 0.801):
                timer = {"tplh": 124.391, "tphl": 119.23}
                timer[name] *= share
                with self.subTest(name=name, share=share):
                    second.delays(FIGURES, timer)

    def test_swapped_edges_fail_where_the_edges_differ(self):
        figures = dict(FIGURES, tplh_ps=150.0, tphl_ps=100.0)
        second.delays(figures, {"tplh": 150.0, "tphl": 100.0})
        with self.assertRaises(second.SecondError):
            second.delays(figures, {"tplh": 100.0, "tphl": 150.0})


LADDER = """* a two-section case
.subckt wire_met3_1mm near far
r1 near w1 10
r2 w1 far 10
c0 near 0 1e-15
c1 w1 0 2e-15
c2 far 0 1e-15
.ends
"""


class Parasitics(unittest.TestCase):
    def test_the_ladder_becomes_three_nets(self):
        text = second.spef(*second.ladder(LADDER))
        self.assertEqual(text.count("*D_NET"), 3)
        self.assertIn("*D_NET n1 0.004\n*CONN\n*I x1:Y O\n*I x2:A I\n*CAP\n1 x1:Y 0.001\n2 n1:1 0.002\n3 x2:A 0.001\n"
                      "*RES\n1 x1:Y n1:1 10\n2 n1:1 x2:A 10\n*END", text)
        self.assertIn("*D_NET far 0.004\n*CONN\n*I x2:Y O\n*P far O\n", text)

    def test_a_ladder_that_is_no_ladder_is_refused(self):
        for case in (LADDER.replace("c1 w1 0", "c1 w1 far"), LADDER.replace("near far", "a b"),
                     "\n".join(line for line in LADDER.splitlines() if not line.startswith("r")),
                     LADDER.replace("c2 far 0 1e-15", "l1 far 0 1n")):
            with self.assertRaises(second.SecondError):
                second.ladder(case)


if __name__ == "__main__":
    unittest.main()
