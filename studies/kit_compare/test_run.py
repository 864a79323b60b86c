import re
import tomllib
import unittest

import run

CASES = run.ROOT / "tests" / "cases"
BENCHES = run.ROOT / "benches"

LEF = """MACRO sky130_fd_sc_hd__inv_1
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__inv_16
  CLASS CORE ;
  SIZE 7.360 BY 2.720 ;
END sky130_fd_sc_hd__inv_16
"""

NETLIST = """.subckt rep_lvt_x8 A Y VGND VNB VPB VPWR
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt ad=0.24 pd=1.46 as=0.145 ps=1.08 w=0.5 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.08 as=0.24 ps=1.46 w=0.5 l=0.15
X2 Y A__1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=2.9 as=0.5 ps=2.9 w=2.465 l=0.35
R0 A A__1 12.5
C0 Y VGND 1.2f
.ends rep_lvt_x8
"""

LIMITS = {"corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25, "lib": ["lib/tt.lib"]},
                     {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100, "lib": ["lib/ss.lib"]}]}
STUDY = {"corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25},
                    {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100}]}

CHAIN = {"tplh_ps": 110.0, "tphl_ps": 90.0, "energy_rise_fj": 500.0, "energy_fall_fj": -40.0,
         "leak_in0_nw": 0.002, "leak_in1_nw": 100.0}


def failed(text, name):
    """A log in which ngspice could not take the measure behind name, so the line printing it is gone."""
    lines = [line for line in text.splitlines() if not re.match(rf"^\s*{name}\s*=", line)]
    lines.insert(len(lines) // 2, f"Error: measure  {name}  trig(TARG) : out of interval")
    lines.insert(len(lines) // 2, f"Warning from checkvalid: vector {name} is not available or has zero length.")
    return "\n".join(lines) + "\n"


def hop_log(values):
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items()) + f"\n{run.HOP_SENTINEL}\n"


class Logs(unittest.TestCase):
    def test_the_inv_16_run_reads_on_rc_and_on_c(self):
        chains = run.hop_chains((CASES / "kit_compare_inv_16.out").read_text(), ("kit_", "kit_c_"))
        self.assertAlmostEqual(chains["kit_"]["tplh_ps"], 137.3788)
        self.assertAlmostEqual(chains["kit_c_"]["tphl_ps"], 74.30869)
        self.assertAlmostEqual(chains["kit_"]["energy_fall_fj"], -22.54536)
        self.assertAlmostEqual(chains["kit_c_"]["leak_in0_nw"], 3.3206187799e-03)

    def test_the_devices_run_reads(self):
        devices = run.device_figures((CASES / "kit_compare_devices.out").read_text())
        self.assertEqual(sorted(devices), ["hvt", "kit", "lvt"])
        self.assertAlmostEqual(devices["lvt"]["switched_ff"], 174.69166667, places=5)
        self.assertAlmostEqual(devices["hvt"]["input_rise_ff"], 37.231855556, places=5)
        self.assertGreater(devices["kit"]["pull_down_ua"], devices["kit"]["pull_down_mid_ua"])

    def test_a_failed_measure_fails(self):
        text = (CASES / "kit_compare_inv_16.out").read_text()
        with self.assertRaisesRegex(run.StudyError, "kit_c_tplh_ps: missing"):
            run.hop_chains(failed(text, "kit_c_tplh_ps"), ("kit_", "kit_c_"))
        text = (CASES / "kit_compare_devices.out").read_text()
        with self.assertRaisesRegex(run.StudyError, "hvt_pull_up_mid_ua: missing"):
            run.device_figures(failed(text, "hvt_pull_up_mid_ua"))
        with self.assertRaisesRegex(run.StudyError, "kit_tplh_ps: missing"):
            run.hop_chains((CASES / "hop_failed_measure.out").read_text(), ("", "lvt_", "hvt_", "kit_", "kit_c_"))

    def test_a_run_that_stopped_early_fails(self):
        text = (CASES / "kit_compare_inv_16.out").read_text().replace(run.HOP_SENTINEL, "")
        with self.assertRaisesRegex(run.StudyError, "stopped before"):
            run.hop_chains(text, ("kit_", "kit_c_"))
        text = (CASES / "kit_compare_devices.out").read_text().replace(run.DEVICES_SENTINEL, "")
        with self.assertRaisesRegex(run.StudyError, "stopped before"):
            run.device_figures(text)

    def test_a_garbled_or_impossible_figure_fails(self):
        for value in ("nan", "1.2.3e-3", "-1.0"):
            text = hop_log({f"kit_{name}": value for name, value in CHAIN.items()}).replace(
                f"kit_tphl_ps = {CHAIN['tphl_ps']:.10e}", f"kit_tphl_ps = {value}")
            with self.subTest(value=value), self.assertRaisesRegex(run.StudyError, "kit_tphl_ps"):
                run.hop_chains(text, ("kit_",))

    def test_a_post_figure_missing_fails(self):
        self.assertEqual(run.post_figures("tpd_over_lvt = 0.99\n", ("tpd_over_lvt",)), {"tpd_over_lvt": 0.99})
        with self.assertRaisesRegex(run.StudyError, "energy_over_kit: missing"):
            run.post_figures("tpd_over_lvt = 0.99\n", ("tpd_over_lvt", "energy_over_kit"))


class Areas(unittest.TestCase):
    def test_the_size_of_the_named_macro_alone(self):
        self.assertAlmostEqual(run.lef_area(LEF, "sky130_fd_sc_hd__inv_16"), 7.36 * 2.72)
        self.assertAlmostEqual(run.lef_area(LEF, "sky130_fd_sc_hd__inv_1"), 1.38 * 2.72)

    def test_a_missing_macro_or_a_garbled_size_fails(self):
        with self.assertRaisesRegex(run.StudyError, "no SIZE"):
            run.lef_area(LEF, "sky130_fd_sc_hd__inv_8")
        with self.assertRaisesRegex(run.StudyError, "unreadable SIZE"):
            run.lef_area(LEF.replace("SIZE 7.360 BY 2.720 ;", "SIZE 7.360 2.720 ;"), "sky130_fd_sc_hd__inv_16")
        with self.assertRaisesRegex(run.StudyError, "SIZE 0.0 BY"):
            run.lef_area(LEF.replace("SIZE 7.360", "SIZE 0.000"), "sky130_fd_sc_hd__inv_16")

    def test_signoff_areas_of_a_partial_run(self):
        report = {"verdict": "PARTIAL", "figures": {"rep_lvt_x8.area_um2": 27.5264, "rep_hvt_x8.area_um2": 30.0288}}
        self.assertEqual(run.signoff_areas(report, ("rep_lvt_x8", "rep_hvt_x8")),
                         {"rep_lvt_x8": 27.5264, "rep_hvt_x8": 30.0288})

    def test_a_missing_area_or_a_failed_run_fails(self):
        report = {"verdict": "PARTIAL", "figures": {"rep_lvt_x8.area_um2": 27.5264}}
        with self.assertRaisesRegex(run.StudyError, "rep_hvt_x8.area_um2"):
            run.signoff_areas(report, ("rep_lvt_x8", "rep_hvt_x8"))
        with self.assertRaisesRegex(run.StudyError, "ended FAIL"):
            run.signoff_areas(dict(report, verdict="FAIL"), ("rep_lvt_x8",))
        with self.assertRaisesRegex(run.StudyError, "rep_lvt_x8.area_um2"):
            run.signoff_areas({"verdict": "PARTIAL", "figures": {"rep_lvt_x8.area_um2": "27.5"}}, ("rep_lvt_x8",))


class Devices(unittest.TestCase):
    def test_widths_and_lengths_of_each_model(self):
        models = run.devices_of(NETLIST, "rep_lvt_x8")
        self.assertEqual(sorted(models), ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"])
        width, lengths = models["sky130_fd_pr__nfet_01v8_lvt"]
        self.assertAlmostEqual(width, 1.0)
        self.assertEqual(lengths, {0.15})
        self.assertEqual(models["sky130_fd_pr__pfet_01v8_lvt"][1], {0.35})

    def test_a_missing_cell_or_an_unreadable_device_fails(self):
        with self.assertRaisesRegex(run.StudyError, "rep_hvt_x8: no subcircuit"):
            run.devices_of(NETLIST, "rep_hvt_x8")
        with self.assertRaisesRegex(run.StudyError, "unreadable device"):
            run.devices_of(NETLIST.replace(" w=2.465", ""), "rep_lvt_x8")
        with self.assertRaisesRegex(run.StudyError, "unreadable device"):
            run.devices_of(NETLIST.replace("l=0.35", "l=0.35u"), "rep_lvt_x8")
        with self.assertRaisesRegex(run.StudyError, "no .ends"):
            run.devices_of(NETLIST.replace(".ends rep_lvt_x8", ""), "rep_lvt_x8")


class Figures(unittest.TestCase):
    def test_a_row_of_means_and_products(self):
        row = run.chain_row(CHAIN, 20.0)
        self.assertAlmostEqual(row["tpd_ps"], 100.0)
        self.assertAlmostEqual(row["skew_pct"], 20.0)
        self.assertAlmostEqual(row["energy_fj"], 230.0)
        self.assertAlmostEqual(row["area_delay"], 2.0)
        self.assertAlmostEqual(row["energy_delay"], 23.0)

    def test_the_worst_departure_in_either_order(self):
        pairs = [("near", 100.05, 100.0), ("far", 99.0, 100.0), ("exact", 50.0, 50.0)]
        for order in (pairs, pairs[::-1]):
            name, share = run.worst_departure(order)
            self.assertEqual(name, "far")
            self.assertAlmostEqual(share, 0.01)
        with self.assertRaises(run.StudyError):
            run.worst_departure([])
        with self.assertRaisesRegex(run.StudyError, "reference of 0"):
            run.worst_departure([("zero", 1.0, 0.0)])

    def test_the_least_in_either_order_and_every_row_that_shares_it(self):
        rows = {"slow": {"tpd_ps": 130.0}, "fast": {"tpd_ps": 110.0}, "middle": {"tpd_ps": 120.0}}
        self.assertEqual(run.least(rows, "tpd_ps"), ["fast"])
        self.assertEqual(run.least(dict(reversed(list(rows.items()))), "tpd_ps"), ["fast"])
        rows["also_fast"] = {"tpd_ps": 110.0}
        self.assertEqual(run.least(rows, "tpd_ps"), ["fast", "also_fast"])
        with self.assertRaises(run.StudyError):
            run.least({}, "tpd_ps")

    def test_a_departure_just_past_each_bound_fails(self):
        for bound in (run.SAME_TRANSIENT, run.SAME_LEAKAGE):
            inside = {bound: ("chain", bound * 0.999)}
            run.check_agreement(inside, "tt")
            with self.subTest(bound=bound), self.assertRaisesRegex(run.StudyError, "tt: chain departs"):
                run.check_agreement({bound: ("chain", bound * 1.001)}, "tt")

    def test_shared_chains_are_compared_with_their_own_runs(self):
        chains = {bench: {prefix: dict(CHAIN) for prefix in ("", "lvt_", "hvt_", "kit_", "kit_c_")}
                  for bench in run.HOPS}
        chains["hop_svtdn_x8"]["kit_c_"]["tphl_ps"] = 90.5
        name, share = run.worst_departure(run.shared_pairs(chains, ("tplh_ps", "tphl_ps")))
        self.assertEqual(name, "hop_svtdn_x8 kit_c_tphl_ps against hop_lvt_x8 kit_c_tphl_ps")
        self.assertAlmostEqual(share, 0.5 / 90.0)
        chains["hop_hvt_x8"][""]["leak_in1_nw"] = 110.0
        name, _ = run.worst_departure(run.shared_pairs(chains, ("leak_in1_nw",)))
        self.assertIn("hvt_leak_in1_nw against hop_hvt_x8 leak_in1_nw", name)

    def test_stretch_rows_take_the_post_figure_and_their_bounds(self):
        posts = {bench: {"tpd_over_lvt": 0.99, "tpd_over_midway": 1.01, "energy_over_kit": 1.3}
                 for bench in run.HOPS}
        bounds = {name: {"name": name, "stretch": True, "max": 1.2} for name, _, _ in run.STRETCH}
        bounds["hvt_x8_slower"] = {"name": "hvt_x8_slower", "stretch": True, "min": 1.12}
        found = run.stretch_rows(posts, bounds)
        self.assertEqual(found["hvt_x8_slower"], (0.99, 1.12, None))
        self.assertEqual(found["svtdn_x8_energy"], (1.3, None, 1.2))
        bounds["mix30_x8_midway"] = {"name": "mix30_x8_midway", "max": 1.0}
        with self.assertRaisesRegex(run.StudyError, "mix30_x8_midway is no stretch row"):
            run.stretch_rows(posts, bounds)
        del bounds["mix30_x8_midway"]
        with self.assertRaisesRegex(run.StudyError, "mix30_x8_midway is no stretch row"):
            run.stretch_rows(posts, bounds)


class Configuration(unittest.TestCase):
    def test_the_corners_must_be_the_specifications(self):
        run.same_corners(STUDY, LIMITS)
        changed = {"corner": [dict(STUDY["corner"][0]), dict(STUDY["corner"][1], vdd=1.62)]}
        with self.assertRaisesRegex(run.StudyError, "corners"):
            run.same_corners(changed, LIMITS)
        with self.assertRaisesRegex(run.StudyError, "corners"):
            run.same_corners({"corner": STUDY["corner"][:1]}, LIMITS)
        with self.assertRaisesRegex(run.StudyError, "names no corner"):
            run.same_corners(STUDY, {})

    def test_the_committed_configuration_has_the_specifications_corners(self):
        run.same_corners(tomllib.loads((run.ROOT / run.CONFIG).read_text()),
                         tomllib.loads((run.ROOT / run.LIMITS).read_text()))

    def test_the_inv_16_deck_repeats_the_hop_decks_ramp_and_kit_chains(self):
        hop = (BENCHES / "hop_lvt_x8.sp").read_text().splitlines()
        deck = (run.STUDY / "hop_inv_16.sp").read_text().splitlines()
        ramp = [line for line in hop if line.startswith((".param", ".csparam", "vin ", "vhold ", "tran "))]
        self.assertEqual([line for line in deck if line.startswith((".param", ".csparam", "vin ", "vhold ",
                                                                     "tran "))], ramp)
        chains = [line.replace("inv_8", "inv_16") for line in hop if line.startswith(("vkit", "xkit"))]
        self.assertEqual([line for line in deck if line.startswith(("vkit", "xkit"))], chains)
        measures = [line.strip() for line in hop if line.strip().startswith(("meas ", "let {$chain}", "option gmin"))]
        self.assertEqual([line.strip() for line in deck
                          if line.strip().startswith(("meas ", "let {$chain}", "option gmin"))], measures)


if __name__ == "__main__":
    unittest.main()
