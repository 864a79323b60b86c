mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use layout::lef::{lef_library, macro_lef, write_lef, write_site_lef};
use lef21::{
    LefDecimal, LefGeometry, LefLibrary, LefPinShape, LefPoint, LefShape, LefSite, LefSiteClass,
    LefSymmetry,
};
use tech::Nm;

use common::{file_names, pair, sample, scratch, SITE};

const SENTINEL: &str = "envat: lef read";

fn decimal(text: &str) -> LefDecimal {
    text.parse().unwrap()
}

fn rect(x0: &str, y0: &str, x1: &str, y1: &str) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(x0), decimal(y0)),
        LefPoint::new(decimal(x1), decimal(y1)),
    ))
}

fn write_views(dir: &Path) -> (PathBuf, PathBuf) {
    let site = dir.join("envat_site.lef");
    let cells = dir.join("envat.lef");
    write_site_lef(&site, SITE, Nm(460), Nm(5440)).unwrap();
    write_lef(&cells, &[&sample(), &pair()]).unwrap();
    (site, cells)
}

fn run_openroad(site: &Path, cells: &Path) -> Output {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the directory holding sky130A");
    assert!(
        Path::new(&pdk).join("sky130A").is_dir(),
        "no sky130A under PDK_ROOT ({pdk})"
    );
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/read_lef.tcl");
    Command::new("openroad")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("SITE_LEF", site)
        .env("CELL_LEF", cells)
        .output()
        .unwrap_or_else(|error| panic!("cannot run openroad: {error}"))
}

/// The masters that OpenROAD reports, after checking that it read every file cleanly.
fn openroad_masters(site: &Path, cells: &Path) -> Vec<String> {
    let output = run_openroad(site, cells);
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = format!("{stdout}\n{stderr}");

    assert!(output.status.success(), "openroad failed\n{log}");
    for line in log.lines() {
        assert!(
            !line.contains("ERROR") && !line.contains("WARNING"),
            "openroad complained: {line}\n{log}"
        );
    }
    let last = stdout.lines().rfind(|line| !line.trim().is_empty());
    assert_eq!(last, Some(SENTINEL), "openroad stopped early\n{log}");

    stdout
        .lines()
        .filter(|line| line.starts_with("master "))
        .map(str::to_string)
        .collect()
}

#[test]
fn lef21_reads_back_what_was_written() {
    let dir = scratch("lef-read-back");
    let (site, cells) = write_views(&dir);

    let read = LefLibrary::open(&cells).unwrap();
    assert_eq!(read, lef_library(&[&sample(), &pair()]));

    let read = LefLibrary::open(&site).unwrap();
    assert!(read.macros.is_empty());
    assert_eq!(
        read.sites,
        [LefSite {
            name: SITE.to_string(),
            class: LefSiteClass::Core,
            size: (decimal("0.46"), decimal("5.44")),
            symmetry: Some(vec![LefSymmetry::Y]),
            row_pattern: None,
        }]
    );
    assert_eq!(read.version, Some(decimal("5.8")));
    assert_eq!(read.bus_bit_chars, Some(('[', ']')));
    assert_eq!(read.divider_char, Some('/'));

    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn openroad_reads_site_and_cells() {
    let dir = scratch("lef-openroad");
    let (site, cells) = write_views(&dir);

    let mut masters = openroad_masters(&site, &cells);
    masters.sort();
    let pins = "A:INPUT:SIGNAL Y:OUTPUT:SIGNAL VGND:INOUT:GROUND VNB:INOUT:GROUND \
                VPB:INOUT:POWER VPWR:INOUT:POWER";
    assert_eq!(
        masters,
        [
            "master envat_pair BLOCK 920 10880 - VGND:INOUT:GROUND".to_string(),
            format!("master envat_sample CORE 920 5440 envat_dbl {pins}"),
        ]
    );

    fs::remove_dir_all(&dir).unwrap();
}

// Guards the check above: lef21's own text, unmended, has to be caught.
#[test]
fn openroad_refuses_unmended_output() {
    let dir = scratch("lef-unmended");
    let (site, _) = write_views(&dir);
    let raw = dir.join("raw.lef");
    fs::write(&raw, lef_library(&[&sample()]).to_string().unwrap()).unwrap();

    let output = run_openroad(&site, &raw);
    let log = format!(
        "{}\n{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(!output.status.success(), "{log}");
    assert!(log.contains("ERROR"), "{log}");
    assert!(!log.lines().any(|line| line == SENTINEL), "{log}");

    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn sample_abstract() {
    let lef = macro_lef(&sample());
    assert_eq!(lef.size, Some((decimal("0.92"), decimal("5.44"))));
    assert_eq!(lef.site.as_deref(), Some(SITE));

    let pins: Vec<(&str, &str, Option<LefPinShape>)> = lef
        .pins
        .iter()
        .map(|pin| {
            let layers = &pin.ports[0].layers;
            assert_eq!(layers.len(), 1, "{}", pin.name);
            (pin.name.as_str(), layers[0].layer_name.as_str(), pin.shape)
        })
        .collect();
    assert_eq!(
        pins,
        [
            ("A", "li1", None),
            ("Y", "li1", None),
            ("VGND", "met1", Some(LefPinShape::Abutment)),
            ("VNB", "pwell", None),
            ("VPB", "nwell", None),
            ("VPWR", "met1", Some(LefPinShape::Abutment)),
        ]
    );
    assert_eq!(
        lef.pins[2].ports[0].layers[0].geometries,
        [
            rect("0", "-0.24", "0.92", "0.24"),
            rect("0", "5.2", "0.92", "5.68")
        ]
    );

    let obstructions: Vec<(&str, &[LefGeometry])> = lef
        .obs
        .iter()
        .map(|layer| (layer.layer_name.as_str(), layer.geometries.as_slice()))
        .collect();
    assert_eq!(
        obstructions,
        [
            (
                "li1",
                &[
                    rect("0", "-0.085", "0.92", "0.085"),
                    rect("0", "5.355", "0.92", "5.525"),
                    rect("0", "2.635", "0.92", "2.805"),
                    rect("0.565", "3.145", "0.835", "5.185"),
                ][..]
            ),
            ("mcon", &[rect("0.145", "-0.085", "0.315", "0.085")][..]),
            ("met1", &[rect("0.085", "3.785", "0.835", "4.115")][..]),
        ]
    );
}

#[test]
fn written_text_is_mended() {
    let dir = scratch("lef-text");
    let (site, cells) = write_views(&dir);
    let site = fs::read_to_string(site).unwrap();
    let cells = fs::read_to_string(cells).unwrap();
    let lines =
        |text: &str| -> Vec<String> { text.lines().map(|l| l.trim_end().to_string()).collect() };

    let site_lines = lines(&site);
    assert!(site_lines.contains(&"SITE envat_dbl".to_string()), "{site}");
    assert!(site_lines.contains(&"END envat_dbl".to_string()), "{site}");
    let cell_lines = lines(&cells);
    assert!(
        cell_lines.contains(&"MACRO envat_sample".to_string()),
        "{cells}"
    );
    assert!(
        cell_lines.contains(&"    SITE envat_dbl ;".to_string()),
        "{cells}"
    );
    assert!(
        cell_lines
            .iter()
            .all(|line| !line.ends_with(";") || line.ends_with(" ;")),
        "{cells}"
    );

    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn failed_write_names_file_and_cell() {
    let dir = scratch("lef-missing");
    let path = dir.join("absent").join("envat.lef");
    let message = write_lef(&path, &[&sample()]).unwrap_err().to_string();
    assert!(message.contains(&path.display().to_string()), "{message}");
    assert!(message.contains("envat_sample"), "{message}");

    let message = write_site_lef(&path, SITE, Nm(460), Nm(5440))
        .unwrap_err()
        .to_string();
    assert!(message.contains(SITE), "{message}");
    assert!(file_names(&dir).is_empty());
    fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn refused_write_leaves_the_old_file() {
    let dir = scratch("lef-refused");
    let path = dir.join("envat.lef");
    write_lef(&path, &[&sample()]).unwrap();
    let before = fs::read(&path).unwrap();

    let mut broken = sample();
    broken.name = "envat_broken".to_string();
    broken.pins[0].ports[0].0 = tech::Layer::Poly;
    let message = write_lef(&path, &[&sample(), &broken])
        .unwrap_err()
        .to_string();
    assert!(message.contains(&path.display().to_string()), "{message}");
    assert!(message.contains("cell envat_broken"), "{message}");

    assert_eq!(fs::read(&path).unwrap(), before);
    assert_eq!(file_names(&dir), ["envat.lef"]);
    fs::remove_dir_all(&dir).unwrap();
}
