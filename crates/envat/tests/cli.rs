use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("envat-cli-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn envat(case: &str, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_envat"))
        .args(["cells", "--library"])
        .arg(root().join("tests/cases").join(case))
        .arg("--out")
        .arg(out)
        .output()
        .expect("envat runs")
}

fn views(out: &Path) -> Vec<String> {
    let mut names = Vec::new();
    for dir in ["gds", "lef", "mag"] {
        if let Ok(entries) = std::fs::read_dir(out.join(dir)) {
            for entry in entries {
                names.push(entry.unwrap().file_name().to_string_lossy().into_owned());
            }
        }
    }
    names.sort();
    names
}

#[test]
fn garbled_library_stops_with_the_file_named() {
    let out = scratch("garbled");
    let run = envat("garbled.toml", &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(stderr.contains("garbled.toml: malformed"), "{stderr}");
    assert!(views(&out).is_empty(), "{:?}", views(&out));
}

#[test]
fn unknown_flavour_names_file_cell_and_cause() {
    let out = scratch("flavour");
    let run = envat("unknown_flavour.toml", &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(
        stderr.contains("unknown_flavour.toml: rep_svt_x8: finger 0: unknown flavour svt"),
        "{stderr}"
    );
    assert!(!views(&out).iter().any(|v| v.starts_with("rep_svt_x8")));
}

#[test]
fn plan_that_does_not_fit_the_template_leaves_no_view() {
    let out = scratch("fit");
    let run = envat("not_fitting.toml", &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(stderr.contains("not_fitting.toml: rep_wide_x8: finger plan does not fit the template"), "{stderr}");
    assert!(!views(&out).iter().any(|v| v.starts_with("rep_wide_x8")));
}

// a band gate one grid step past the band's 2.47 um, beside one at 2.47 um
#[test]
fn band_gate_just_past_the_band_is_refused() {
    let out = scratch("band");
    let run = envat("band_limit.toml", &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(
        stderr.contains("band_limit.toml: rep_band_past_x1: finger plan does not fit the template: a pfet_01v8_hvt band gate of 2.475 um exceeds the band's 2.470 um"),
        "{stderr}"
    );
    assert!(stderr.trim_end().ends_with("failed cells: rep_band_past_x1"), "{stderr}");
    let built = views(&out);
    assert!(built.contains(&"rep_band_full_x1.gds".to_string()), "{built:?}");
    assert!(!built.iter().any(|v| v.starts_with("rep_band_past_x1")));
}

// implants of LVt and HVt gates at the least gap that the rules allow, and a grid step under it,
// diagonally and side by side
#[test]
fn flavour_gaps_just_past_the_limit_are_refused() {
    let out = scratch("mixed");
    let run = envat("mixed_gaps.toml", &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(
        stderr.contains("mixed_gaps.toml: rep_diagonal_650: finger plan does not fit the template: the nfet_01v8_lvt gate at [4.160 0.385 4.310 0.885] and the pfet_01v8_hvt gate at [4.960 1.485 5.110 3.955] lie 0.650 um apart in x and 0.600 um in y"),
        "{stderr}"
    );
    assert!(
        stderr.contains("mixed_gaps.toml: rep_band_735: finger plan does not fit the template: the pfet_01v8_lvt gate at [0.630 1.535 0.980 3.905] and the pfet_01v8_hvt gate at [1.715 1.535 1.865 3.905] lie 0.735 um apart in x"),
        "{stderr}"
    );
    assert!(stderr.trim_end().ends_with("failed cells: rep_diagonal_650 rep_band_735"), "{stderr}");
    let built = views(&out);
    for view in ["rep_diagonal_655.gds", "rep_band_740.gds"] {
        assert!(built.contains(&view.to_string()), "{view} missing from {built:?}");
    }
}

// low-Vt fingers first in each half row, whichever half the file lists first
#[test]
fn low_vt_finger_after_another_threshold_is_refused() {
    let out = scratch("order");
    let run = envat("mixed_order.toml", &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(
        stderr.contains("mixed_order.toml: rep_low_vt_last: finger 1: a low-Vt finger follows a finger of another threshold in its half row"),
        "{stderr}"
    );
    assert!(views(&out).contains(&"rep_upper_first.gds".to_string()), "{:?}", views(&out));
}

// an x16 finger's pull-down of 0.84 um in one gate
#[test]
fn x16_pulldown_in_one_gate_does_not_fit() {
    let out = scratch("x16");
    let run = envat("x16_one_pulldown_gate.toml", &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(stderr.contains("a nfet_01v8 pull-down gate of 0.840 um exceeds its 0.650 um strip"), "{stderr}");
}

// one cell's error leaves the other cells' views and fails the build at the end
#[test]
fn failed_cell_leaves_the_others_built() {
    let out = scratch("one-bad");
    let run = envat("one_bad_cell.toml", &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(stderr.trim_end().ends_with("failed cells: rep_wide_x2"), "{stderr}");
    let built = views(&out);
    for view in ["rep_small_x2.gds", "rep_small_x2.lef", "rep_small_x2.mag", "envat_tap.gds", "envat_tap.lef", "envat_tap.mag"] {
        assert!(built.contains(&view.to_string()), "{view} missing from {built:?}");
    }
    assert!(!built.iter().any(|v| v.starts_with("rep_wide_x2")));
}

// views of an earlier build go with the failed cell
#[test]
fn failed_cell_drops_its_old_views() {
    let out = scratch("stale");
    for dir in ["gds", "lef", "mag"] {
        std::fs::create_dir_all(out.join(dir)).unwrap();
    }
    std::fs::write(out.join("gds/rep_wide_x8.gds"), b"old").unwrap();
    std::fs::write(out.join("lef/rep_wide_x8.lef"), b"old").unwrap();
    std::fs::write(out.join("mag/rep_wide_x8.mag"), b"old").unwrap();
    let run = envat("not_fitting.toml", &out);
    assert!(!run.status.success());
    assert!(!views(&out).iter().any(|v| v.starts_with("rep_wide_x8")), "{:?}", views(&out));
}

// a cell of the library that cannot be read fails the width table, as cells do a build
#[test]
fn template_fails_on_a_cell_it_cannot_read() {
    let run = Command::new(env!("CARGO_BIN_EXE_envat"))
        .args(["template", "--library"])
        .arg(root().join("tests/cases/unknown_flavour.toml"))
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(stderr.contains("rep_svt_x8: finger 0: unknown flavour svt"), "{stderr}");
    let stray = Command::new(env!("CARGO_BIN_EXE_envat")).args(["template", "rep_hvt_x8"]).output().unwrap();
    assert_eq!(stray.status.code(), Some(2));
}

#[test]
fn unknown_option_is_refused() {
    let run = Command::new(env!("CARGO_BIN_EXE_envat"))
        .args(["cells", "--bogus"])
        .output()
        .unwrap();
    assert_eq!(run.status.code(), Some(2));
}

// a wide contact plan that fits the width but breaks lvtn.9 fails the cell; the compact plan
// would have passed
#[test]
fn wide_plan_that_fails_to_draw_fails_the_cell() {
    let out = scratch("wide");
    let run = envat("wide_plan_fails.toml", &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(
        stderr.contains("wide_plan_fails.toml: rep_wide_fails: finger plan does not fit the template: the nfet_01v8_lvt gate at [2.530 0.385 2.680 0.885] and the pfet_01v8_hvt gate at [3.260 1.485 3.410 3.955] lie 0.580 um apart"),
        "{stderr}"
    );
    assert_eq!(views(&out), ["envat_site.lef"]);
}

#[test]
fn widest_cell_is_drawn_and_one_past_it_refused() {
    let out = scratch("widest");
    let run = envat("widest.toml", &out);
    let stdout = String::from_utf8_lossy(&run.stdout);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(stdout.contains("rep_widest: 64 sites"), "{stdout}");
    assert!(
        stderr.contains("widest.toml: rep_past_widest: finger plan does not fit the template: the cell takes 67 sites, more than the 64 a tapless cell may"),
        "{stderr}"
    );
}

// a wider contact plan past the widest cell is passed over; only a compact plan past it fails the cell
#[test]
fn compact_plan_is_drawn_where_only_it_fits() {
    let out = scratch("compact_only");
    let run = envat("compact_only.toml", &out);
    let stdout = String::from_utf8_lossy(&run.stdout);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(
        stdout.contains("rep_compact_only: 35 sites, 87.58 um2, pull-down sources and drains of 1 and 1 licon columns (3 and 1 take 67 sites, 2 and 1 take 51 sites)"),
        "{stdout}"
    );
    assert!(stdout.contains("rep_most_gates: 64 sites, 160.15 um2, pull-down sources and drains of 1 and 1 licon columns ("), "{stdout}");
    assert!(
        stderr.contains("compact_only.toml: rep_no_plan: finger plan does not fit the template: the cell takes 65 sites, more than the 64 a tapless cell may"),
        "{stderr}"
    );
    assert!(stderr.trim_end().ends_with("failed cells: rep_no_plan"), "{stderr}");
    let built = views(&out);
    assert!(built.contains(&"rep_compact_only.gds".to_string()) && built.contains(&"rep_most_gates.lef".to_string()), "{built:?}");
    assert!(!built.iter().any(|v| v.starts_with("rep_no_plan")), "{built:?}");
}

// nothing is written outside the views' folders, and the huge plan stops before it is drawn
#[test]
fn path_name_and_huge_pullup_are_refused() {
    let top = scratch("bad_plans");
    let out = top.join("out");
    let run = envat("bad_plans.toml", &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(stderr.contains("bad_plans.toml: ../escaped: the name \"../escaped\" is not a plain identifier"), "{stderr}");
    assert!(
        stderr.contains("bad_plans.toml: rep_huge: finger 0: a pull-up of 1000000000.000 um is more than 62 band gates of 2.470 um"),
        "{stderr}"
    );
    assert!(
        stderr.contains("bad_plans.toml: rep_wrapping: finger 0: a pull-up of 6148914691236526.000 um is more than 62 band gates of 2.470 um"),
        "{stderr}"
    );
    assert!(stderr.trim_end().ends_with("failed cells: ../escaped rep_huge rep_wrapping"), "{stderr}");
    assert_eq!(views(&out), ["envat_site.lef", "envat_tap.gds", "envat_tap.lef", "envat_tap.mag"]);
    let mut top_level: Vec<String> = std::fs::read_dir(&top).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    top_level.sort();
    assert_eq!(top_level, ["out"]);
}

// the build names the contacts it drew and every pooled pull-up that the grid rounded
#[test]
fn build_names_contacts_and_rounding() {
    let out = scratch("library");
    let run = Command::new(env!("CARGO_BIN_EXE_envat"))
        .args(["cells", "--library"])
        .arg(root().join("library/cells.toml"))
        .arg("--out")
        .arg(&out)
        .args(["rep_hvt_x8", "rep_svtup_x8", "rep_svtdn_x8"])
        .output()
        .expect("envat runs");
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert!(stdout.contains("rep_hvt_x8: 12 sites, 30.03 um2, pull-down sources and drains of 3 and 1 licon columns,"), "{stdout}");
    assert!(
        stdout.contains("rep_svtdn_x8: 8 sites, 20.02 um2, pull-down sources and drains of 1 and 1 licon columns (3 and 1 take 11 sites, 2 and 1 take 9 sites),"),
        "{stdout}"
    );
    assert!(stdout.contains("rep_svtup_x8: the svtup pull-up of 36.100 um is drawn as 17 gates of 2.125 um, 36.125 um"), "{stdout}");
    assert_eq!(stdout.matches(" is drawn as ").count(), 1, "{stdout}");
}

fn lib(args: &[&str], pdk: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_envat"))
        .arg("lib")
        .args(args)
        .current_dir(root())
        .env("PDK_ROOT", pdk)
        .output()
        .expect("envat runs")
}

/// A kit whose combined library holds empty tt and ss sections, so no test reads the real models.
fn kit(out: &Path) -> PathBuf {
    let library = out.join("pdk/sky130A/libs.tech/combined");
    std::fs::create_dir_all(&library).unwrap();
    std::fs::write(library.join("sky130.lib.spice"), ".lib tt\n.param mc_mm_switch=0\n.endl tt\n.lib ss\n.param mc_mm_switch=0\n.endl ss\n").unwrap();
    out.join("pdk")
}

#[test]
fn lib_lists_every_cell_with_a_transistor() {
    let out = scratch("lib-list");
    let run = lib(&["--list", "--array", "tests/cases/stack_lvt_x8.toml"], &kit(&out));
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let listed = String::from_utf8_lossy(&run.stdout).split_whitespace().map(str::to_string).collect::<Vec<_>>();
    assert_eq!(listed, ["rep_hvt_x8", "rep_lvt_x8", "rep_mix30_x8", "rep_svtup_x8", "rep_svtdn_x8", "envat_tie", "envat_stack_lvt_x8"]);
}

#[test]
fn lib_without_views_fails_naming_every_cell_and_writes_no_liberty() {
    let out = scratch("lib-no-views");
    std::fs::create_dir_all(out.join("lib")).unwrap();
    std::fs::write(out.join("lib/envat__tt_025C_1v80.lib"), "library (old) { }\n").unwrap();
    let run = lib(&["--out", out.to_str().unwrap()], &kit(&out));
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert_eq!(run.status.code(), Some(1), "{stderr}");
    let last = stderr.lines().last().unwrap_or_default();
    assert_eq!(
        last,
        "envat: failed cells: envat_fill_1 envat_fill_2 envat_fill_4 envat_tap envat_tie rep_hvt_x8 rep_lvt_x8 rep_mix30_x8 rep_svtdn_x8 rep_svtup_x8"
    );
    assert!(stderr.contains("envat: rep_hvt_x8: ") && stderr.contains("rep_hvt_x8.lef"), "{stderr}");
    assert!(!out.join("lib/envat__tt_025C_1v80.lib").exists());
}

#[test]
fn lib_refuses_a_bad_option_and_a_session_count_of_zero() {
    let out = scratch("lib-options");
    for args in [&["--sessions", "0"][..], &["--sessions"][..], &["--bogus"][..]] {
        let run = lib(args, &kit(&out));
        assert_eq!(run.status.code(), Some(2), "{args:?}");
    }
    let run = lib(&["--limits", "tests/cases/garbled.toml"], &kit(&out));
    assert_eq!(run.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&run.stderr).contains("garbled.toml"));
}
