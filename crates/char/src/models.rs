use std::path::{Path, PathBuf};

use crate::error::Cause;

/// The kit's combined library, whose sections are named by process corner.
pub fn combined_library() -> Result<PathBuf, Cause> {
    let root = std::env::var_os("PDK_ROOT").ok_or_else(|| Cause::Invalid("PDK_ROOT is not set".into()))?;
    Ok(Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice"))
}

/// The lines of one `.lib` section with every include made absolute. ngspice reads each section of
/// the file when a deck names one by `.lib`, which takes ten times longer than the section alone.
pub fn section(library: &Path, name: &str) -> Result<Vec<String>, Cause> {
    let input = |detail: String| Cause::Input {
        path: library.to_path_buf(),
        detail,
    };
    let text = std::fs::read_to_string(library).map_err(|e| input(e.to_string()))?;
    let folder = library.parent().unwrap_or(Path::new("."));
    let mut lines = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words.first().map(|w| w.to_ascii_lowercase()).unwrap_or_default();
        if !inside {
            if keyword == ".lib" && words.len() == 2 && words[1].eq_ignore_ascii_case(name) {
                inside = true;
            }
            continue;
        }
        match keyword.as_str() {
            "" => {}
            k if k.starts_with('*') => {}
            ".endl" => return Ok(lines),
            ".param" => lines.push(line.trim().to_string()),
            ".include" if words.len() == 2 => {
                let file = words[1].trim_matches(|c| c == '"' || c == '\'');
                lines.push(format!(".include {}", folder.join(file).display()));
            }
            _ => {
                return Err(input(format!(
                    "section {name} holds a line that is neither .param nor .include: {line}"
                )))
            }
        }
    }
    Err(input(if inside {
        format!("section {name} has no .endl")
    } else {
        format!("no section {name}")
    }))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn library(text: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("char-models-{}-{}.spice", std::process::id(), text.len()));
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn a_section_is_expanded_and_others_are_skipped() {
        let path = library("* kit\n.lib ff\n.include ff.spice\n.endl ff\n.lib tt\n.param MC_MM_SWITCH=0\n* models\n.include continuous/a.spice\n\n.endl tt\n");
        let lines = section(&path, "tt").unwrap();
        let folder = path.parent().unwrap();
        assert_eq!(
            lines,
            vec![
                ".param MC_MM_SWITCH=0".to_string(),
                format!(".include {}", folder.join("continuous/a.spice").display())
            ]
        );
    }

    #[test]
    fn a_missing_or_unexpected_section_fails() {
        let path =
            library(".lib tt\n.include a.spice\n.endl tt\n.lib ss\n.lib nested ss_x\n.endl ss\n.lib sf\n.include b\n");
        assert!(matches!(section(&path, "ff"), Err(Cause::Input { detail, .. }) if detail == "no section ff"));
        assert!(matches!(section(&path, "ss"), Err(Cause::Input { detail, .. }) if detail.contains("neither")));
        assert!(matches!(section(&path, "sf"), Err(Cause::Input { detail, .. }) if detail.contains("no .endl")));
    }
}
