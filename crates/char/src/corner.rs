use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::Cause;

/// A corner of the specification, whose Liberty file is named after the library and its conditions
/// (envat__tt_025C_1v80.lib).
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub lib: PathBuf,
}

#[derive(Deserialize)]
struct LimitsForm {
    #[serde(default)]
    corner: Vec<CornerForm>,
}

#[derive(Deserialize)]
struct CornerForm {
    name: String,
    process: Option<String>,
    vdd: f64,
    temp: f64,
    #[serde(default)]
    lib: Vec<String>,
}

impl Corner {
    /// The corners of a signoff limits file, each with exactly one Liberty file.
    pub fn load(path: &Path) -> Result<Vec<Corner>, Cause> {
        let invalid = |detail: String| Cause::Input {
            path: path.to_path_buf(),
            detail,
        };
        let text = std::fs::read_to_string(path).map_err(|e| invalid(e.to_string()))?;
        let form: LimitsForm = toml::from_str(&text).map_err(|e| invalid(format!("malformed: {}", e.message())))?;
        if form.corner.is_empty() {
            return Err(invalid("no [[corner]]".into()));
        }
        form.corner
            .into_iter()
            .map(|c| {
                let [lib] = c.lib.as_slice() else {
                    return Err(invalid(format!("corner {} must name exactly one lib", c.name)));
                };
                let corner = Corner {
                    process: c.process.unwrap_or_else(|| c.name.clone()),
                    name: c.name,
                    vdd: c.vdd,
                    temp: c.temp,
                    lib: PathBuf::from(lib),
                };
                corner.conditions().map_err(invalid)?;
                if corner.vdd.is_nan() || corner.vdd <= 0.0 {
                    return Err(invalid(format!("corner {} has vdd {}", corner.name, corner.vdd)));
                }
                Ok(corner)
            })
            .collect()
    }

    /// The library name, the Liberty file's stem.
    pub fn library(&self) -> Result<String, String> {
        let file = self.lib.file_name().and_then(|f| f.to_str()).unwrap_or_default();
        match file.strip_suffix(".lib") {
            Some(stem) if !stem.is_empty() => Ok(stem.to_string()),
            _ => Err(format!("corner {}: {} is no .lib file", self.name, self.lib.display())),
        }
    }

    /// The operating conditions' name, the part of the library name after its double underscore.
    pub fn conditions(&self) -> Result<String, String> {
        let library = self.library()?;
        match library.split_once("__") {
            Some((_, conditions)) if !conditions.is_empty() => Ok(conditions.to_string()),
            _ => Err(format!(
                "corner {}: {library} has no conditions after a double underscore",
                self.name
            )),
        }
    }

    pub fn file_name(&self) -> String {
        self.lib
            .file_name()
            .map(|f| f.to_string_lossy().into_owned())
            .unwrap_or_default()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_come_from_the_lib_file() {
        let corner = Corner {
            name: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
            lib: "lib/envat__tt_025C_1v80.lib".into(),
        };
        assert_eq!(corner.library().unwrap(), "envat__tt_025C_1v80");
        assert_eq!(corner.conditions().unwrap(), "tt_025C_1v80");
        assert_eq!(corner.file_name(), "envat__tt_025C_1v80.lib");
        let plain = Corner {
            lib: "lib/tt.lib".into(),
            ..corner
        };
        assert!(plain.conditions().is_err());
    }
}
