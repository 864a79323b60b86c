use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

// every LEF that envat writes for the library is read back by lef21 and by OpenROAD
#[test]
fn written_lef_reads_back() {
    let out = std::env::temp_dir().join(format!("envat-views-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let run = Command::new(env!("CARGO_BIN_EXE_envat"))
        .args(["cells", "--library"])
        .arg(root().join("library/cells.toml"))
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let array = Command::new(env!("CARGO_BIN_EXE_envat"))
        .arg("array")
        .arg(root().join("tests/cases/stack_lvt_x8.toml"))
        .arg("--library")
        .arg(root().join("library/cells.toml"))
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    assert!(array.status.success(), "{}", String::from_utf8_lossy(&array.stderr));

    let site = out.join("lef/envat_site.lef");
    let (_, sites) = layout::lef::read_back(&site).unwrap();
    assert_eq!(sites, ["envat_dbl"]);

    let mut cells = Vec::new();
    for entry in std::fs::read_dir(out.join("lef")).unwrap() {
        let path = entry.unwrap().path();
        if path == site {
            continue;
        }
        let name = path.file_stem().unwrap().to_string_lossy().into_owned();
        let (macros, _) = layout::lef::read_back(&path).unwrap();
        assert_eq!(macros, [name.clone()]);
        cells.push(path);
    }
    cells.sort();
    let library = cells::Library::load(&root().join("library/cells.toml")).unwrap();
    assert_eq!(cells.len(), library.cells.len() + 1, "{cells:?}");

    let script = root().join("crates/layout/tests/cases/read_lef.tcl");
    for cell in &cells {
        let output = Command::new("openroad")
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&script)
            .env("SITE_LEF", &site)
            .env("CELL_LEF", cell)
            .output()
            .expect("openroad runs");
        let log = format!(
            "{}\n{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        assert!(output.status.success(), "{log}");
        assert!(!log.contains("ERROR") && !log.contains("WARNING"), "{log}");
        assert_eq!(
            log.lines().filter(|l| !l.trim().is_empty()).rfind(|l| l.starts_with("envat:")),
            Some("envat: lef read"),
            "{log}"
        );
        let name = cell.file_stem().unwrap().to_string_lossy();
        assert!(log.contains(&format!("master {name} ")), "{log}");
    }
    std::fs::remove_dir_all(&out).unwrap();
}
