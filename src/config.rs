use crate::error::{Error, Result, read_text};
use crate::function;
use crate::model::Point;
use serde::Deserialize;
use serde::de::DeserializeOwned;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

mod points;

use points::check_points;
pub use points::kit_point;

// Coldest model card
pub const COLDEST_TEMPERATURE: f64 = -40.0;
/// Carried by everything that a run below the coldest card writes
pub const COLD_STUDY_NOTE: &str = "model extrapolation below -40 C";

#[derive(Debug, Clone, PartialEq)]
pub struct KitConfig {
    pub name: String,
    pub pdk: String,
    pub liberty: PathBuf,
    pub lef: PathBuf,
    pub models: PathBuf,
    pub mag: PathBuf,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSpec {
    pub name: String,
    pub class: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<OutputSpec>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputSpec {
    pub name: String,
    pub function: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Config {
    /// folder of the three files
    pub folder: PathBuf,
    pub kit: KitConfig,
    pub points: Vec<Point>,
    pub cells: Vec<CellSpec>,
}

// File layouts

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct KitFile {
    name: String,
    pdk: String,
    liberty: String,
    lef: String,
    models: String,
    mag: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PointsFile {
    point: Vec<PointEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PointEntry {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellsFile {
    cell: Vec<CellSpec>,
}

impl Config {
    pub fn load(dir: &Path) -> Result<Config> {
        let pdk_root = std::env::var("PDK_ROOT").ok();
        Config::load_with_root(dir, pdk_root.as_deref())
    }

    fn load_with_root(dir: &Path, pdk_root: Option<&str>) -> Result<Config> {
        // Kit and its files
        let kit_path = dir.join("kit.toml");
        let kit = load_kit(&kit_path, read_toml(&kit_path)?, pdk_root)?;

        // Points against their names
        let points_path = dir.join("points.toml");
        let points = check_points(&points_path, read_toml::<PointsFile>(&points_path)?.point)?;

        // Cells, pins and functions
        let cells_path = dir.join("cells.toml");
        let cells = read_toml::<CellsFile>(&cells_path)?.cell;
        check_cells(&cells_path, &kit.name, &cells)?;

        Ok(Config {
            folder: dir.to_path_buf(),
            kit,
            points,
            cells,
        })
    }

    pub fn point(&self, name: &str, cold_study: bool) -> Result<&Point> {
        // Point by name
        let point = self.points.iter().find(|point| point.name == name).ok_or_else(|| {
            let known: Vec<&str> = self.points.iter().map(|p| p.name.as_str()).collect();
            Error::Config(format!("unknown point {name} (known points: {})", known.join(", ")))
        })?;

        // Cold points only in a study
        if point.temp < COLDEST_TEMPERATURE && !cold_study {
            return Err(Error::Config(format!(
                "point {name} at {} C lies below -40 C, where the models are extrapolated, and runs only with --cold-study",
                point.temp
            )));
        }
        Ok(point)
    }

    /// With or without the kit prefix
    pub fn cell(&self, name: &str) -> Result<&CellSpec> {
        let full = format!("{}__{name}", self.kit.name);
        self.cells
            .iter()
            .find(|cell| cell.name == name || cell.name == full)
            .ok_or_else(|| {
                let known: Vec<&str> = self.cells.iter().map(|c| c.name.as_str()).collect();
                Error::Config(format!("unknown cell {name} (known cells: {})", known.join(", ")))
            })
    }
}

impl CellSpec {
    pub fn short_name(&self) -> &str {
        self.name
            .split_once("__")
            .map_or(self.name.as_str(), |(_, short)| short)
    }
}

fn read_toml<T: DeserializeOwned>(path: &Path) -> Result<T> {
    let text = read_text(path)?;
    toml::from_str(&text).map_err(|error| Error::Parse {
        path: path.to_path_buf(),
        message: error.to_string().trim_end().to_string(),
    })
}

fn parse_error(path: &Path, message: String) -> Error {
    Error::Parse {
        path: path.to_path_buf(),
        message,
    }
}

/// Expands `$PDK_ROOT` and `${PDK_ROOT}` and refuses any other `$`, since we expand no
/// other variable.
fn expand(path: &Path, key: &str, text: &str, pdk_root: Option<&str>) -> Result<PathBuf> {
    let mut expanded = String::new();
    let mut rest = text;
    while let Some(start) = rest.find('$') {
        expanded.push_str(&rest[..start]);
        let tail = &rest[start..];

        // Either spelling of the variable
        let length = if tail.starts_with("${PDK_ROOT}") {
            "${PDK_ROOT}".len()
        } else if tail.starts_with("$PDK_ROOT")
            && !tail["$PDK_ROOT".len()..].starts_with(|c: char| c.is_ascii_alphanumeric() || c == '_')
        {
            "$PDK_ROOT".len()
        } else {
            return Err(parse_error(
                path,
                format!("{key}: only $PDK_ROOT may be used in \"{text}\""),
            ));
        };

        // Root in place of the variable
        let root = pdk_root
            .filter(|root| !root.is_empty())
            .ok_or_else(|| parse_error(path, format!("{key}: PDK_ROOT is not set, needed for \"{text}\"")))?;
        expanded.push_str(root);
        rest = &tail[length..];
    }
    expanded.push_str(rest);
    Ok(PathBuf::from(expanded))
}

fn load_kit(path: &Path, file: KitFile, pdk_root: Option<&str>) -> Result<KitConfig> {
    // Root and plain names
    let root = pdk_root
        .filter(|root| !root.is_empty())
        .ok_or_else(|| parse_error(path, "PDK_ROOT is not set".to_string()))?;
    for (key, value) in [("name", &file.name), ("pdk", &file.pdk)] {
        if value.is_empty() || value.contains(['/', '\\']) || value.starts_with('.') {
            return Err(parse_error(path, format!("{key} \"{value}\" is not a plain name")));
        }
    }

    // Kit presence
    let library = Path::new(root).join(&file.pdk).join("libs.ref").join(&file.name);
    if !library.is_dir() {
        return Err(Error::Kit(format!(
            "{}: kit {} of {} not found at {}",
            path.display(),
            file.name,
            file.pdk,
            library.display()
        )));
    }

    // Paths of the kit files
    let kit = KitConfig {
        liberty: expand(path, "liberty", &file.liberty, pdk_root)?,
        lef: expand(path, "lef", &file.lef, pdk_root)?,
        models: expand(path, "models", &file.models, pdk_root)?,
        mag: expand(path, "mag", &file.mag, pdk_root)?,
        name: file.name,
        pdk: file.pdk,
    };

    // Each file present
    for (key, target, folder) in [
        ("liberty", &kit.liberty, false),
        ("lef", &kit.lef, false),
        ("models", &kit.models, false),
        ("mag", &kit.mag, true),
    ] {
        let present = if folder { target.is_dir() } else { target.is_file() };
        if !present {
            return Err(Error::Kit(format!(
                "{}: {key} {} not found",
                path.display(),
                target.display()
            )));
        }
    }
    Ok(kit)
}

fn check_cells(path: &Path, kit: &str, cells: &[CellSpec]) -> Result<()> {
    if cells.is_empty() {
        return Err(parse_error(path, "no cells".to_string()));
    }

    let prefix = format!("{kit}__");
    let mut names = BTreeSet::new();
    for cell in cells {
        // Name, class and pin counts
        let fail = |message: String| parse_error(path, format!("cell {}: {message}", cell.name));
        if !cell.name.starts_with(&prefix) || cell.name.len() == prefix.len() {
            return Err(fail(format!("name does not begin with {prefix}")));
        }
        if !names.insert(cell.name.as_str()) {
            return Err(fail("listed twice".to_string()));
        }
        if cell.class.is_empty() {
            return Err(fail("empty class".to_string()));
        }
        if cell.inputs.is_empty() || cell.outputs.is_empty() {
            return Err(fail("needs at least one input and one output".to_string()));
        }

        // Pin names
        let mut pins = BTreeSet::new();
        for pin in cell.inputs.iter().chain(cell.outputs.iter().map(|output| &output.name)) {
            if pin.is_empty() {
                return Err(fail("empty pin name".to_string()));
            }
            if !pins.insert(pin.as_str()) {
                return Err(fail(format!("pin {pin} is listed twice")));
            }
        }

        // Output functions
        for output in &cell.outputs {
            let expr = function::parse(&output.function)
                .map_err(|message| fail(format!("output {}: {message}", output.name)))?;
            for variable in expr.variables() {
                if !cell.inputs.contains(&variable) {
                    return Err(fail(format!(
                        "output {}: function names {variable}, which is not an input",
                        output.name
                    )));
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::atomic::{AtomicUsize, Ordering};

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn pdk_root() -> String {
        std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for these tests")
    }

    struct Scratch(PathBuf);

    impl std::ops::Deref for Scratch {
        type Target = Path;
        fn deref(&self) -> &Path {
            &self.0
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }

    // Real configuration with files replaced
    fn scratch(replaced: &[(&str, &str)]) -> Scratch {
        static COUNT: AtomicUsize = AtomicUsize::new(0);
        let dir = std::env::temp_dir().join(format!(
            "uxtc-config-test-{}-{}",
            std::process::id(),
            COUNT.fetch_add(1, Ordering::SeqCst)
        ));
        std::fs::create_dir_all(&dir).unwrap();
        for name in ["kit.toml", "points.toml", "cells.toml"] {
            std::fs::copy(root().join("config").join(name), dir.join(name)).unwrap();
        }
        for (name, text) in replaced {
            std::fs::write(dir.join(name), text).unwrap();
        }
        Scratch(dir)
    }

    fn real_text(name: &str) -> String {
        std::fs::read_to_string(root().join("config").join(name)).unwrap()
    }

    // Real configuration

    #[test]
    fn real_config_loads() {
        let config = Config::load(&root().join("config")).unwrap();
        assert_eq!(config.kit.name, "sky130_fd_sc_hd");
        assert_eq!(config.kit.pdk, "sky130A");
        let base = Path::new(&pdk_root()).join("sky130A");
        assert_eq!(
            config.kit.liberty,
            base.join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
        );
        assert_eq!(config.kit.models, base.join("libs.tech/combined/sky130.lib.spice"));

        let points: Vec<(&str, f64, f64)> = config.points.iter().map(|p| (p.name.as_str(), p.vdd, p.temp)).collect();
        assert_eq!(
            points,
            [
                ("tt_n40C_1v80", 1.8, -40.0),
                ("tt_025C_1v80", 1.8, 25.0),
                ("tt_125C_1v80", 1.8, 125.0),
                ("tt_n40C_1v20", 1.2, -40.0),
                ("tt_025C_1v20", 1.2, 25.0),
                ("tt_125C_1v20", 1.2, 125.0),
            ]
        );
        assert!(config.points.iter().all(|p| p.process == "tt"));
        assert_eq!(config.cells.len(), 8);
    }

    #[test]
    fn pins_match_extracted_netlists() {
        let config = Config::load(&root().join("config")).unwrap();
        for cell in &config.cells {
            let path = root().join("tests/cases").join(format!("{}.spice", cell.name));
            let text = std::fs::read_to_string(&path).unwrap();
            let line = text
                .lines()
                .find(|line| line.starts_with(".subckt "))
                .unwrap_or_else(|| panic!("{}: no .subckt line", path.display()));
            let mut fields = line.split_whitespace().skip(1);
            assert_eq!(fields.next(), Some(cell.name.as_str()));
            let signal: BTreeSet<&str> = fields
                .filter(|pin| !["VGND", "VNB", "VPB", "VPWR"].contains(pin))
                .collect();
            let ours: BTreeSet<&str> = cell
                .inputs
                .iter()
                .map(String::as_str)
                .chain(cell.outputs.iter().map(|o| o.name.as_str()))
                .collect();
            assert_eq!(signal, ours, "{}", cell.name);
        }
    }

    #[test]
    fn cell_by_full_or_short_name() {
        let config = Config::load(&root().join("config")).unwrap();
        let full = config.cell("sky130_fd_sc_hd__a21oi_1").unwrap();
        let short = config.cell("a21oi_1").unwrap();
        assert_eq!(full, short);
        assert_eq!(short.short_name(), "a21oi_1");
    }

    #[test]
    fn unknown_cell_lists_known_cells() {
        let config = Config::load(&root().join("config")).unwrap();
        let message = config.cell("a21oi_2").unwrap_err().to_string();
        assert!(message.contains("a21oi_2"), "{message}");
        assert!(message.contains("sky130_fd_sc_hd__nand2_1"), "{message}");
    }

    #[test]
    fn unknown_point_lists_known_points() {
        let config = Config::load(&root().join("config")).unwrap();
        assert!(config.point("tt_025C_1v80", false).is_ok());
        let message = config.point("tt_025C_1v50", false).unwrap_err().to_string();
        assert!(message.contains("tt_025C_1v50"), "{message}");
        for point in &config.points {
            assert!(message.contains(&point.name), "{message}");
        }
    }

    // Kit and its paths

    #[test]
    fn kit_nokit_fails() {
        let kit = real_text("kit.toml").replace("name = \"sky130_fd_sc_hd\"", "name = \"nokit\"");
        assert!(kit.contains("\"nokit\""));
        let dir = scratch(&[("kit.toml", &kit)]);
        let message = Config::load(&dir).unwrap_err().to_string();
        assert!(message.contains("nokit"), "{message}");
        assert!(message.contains("kit.toml"), "{message}");
    }

    #[test]
    fn missing_kit_file_fails() {
        let kit = real_text("kit.toml").replace("sky130_fd_sc_hd.lef", "nokit.lef");
        let dir = scratch(&[("kit.toml", &kit)]);
        let message = Config::load(&dir).unwrap_err().to_string();
        assert!(message.contains("nokit.lef"), "{message}");
    }

    #[test]
    fn unset_pdk_root_fails() {
        let dir = scratch(&[]);
        let message = Config::load_with_root(&dir, None).unwrap_err().to_string();
        assert!(message.contains("PDK_ROOT"), "{message}");
        assert!(message.contains("kit.toml"), "{message}");
        assert!(Config::load_with_root(&dir, Some("")).is_err());
    }

    #[test]
    fn expansion() {
        let path = Path::new("kit.toml");
        let root = Some("/pdk");
        assert_eq!(
            expand(path, "lef", "$PDK_ROOT/a.lef", root).unwrap(),
            PathBuf::from("/pdk/a.lef")
        );
        assert_eq!(
            expand(path, "lef", "${PDK_ROOT}/a.lef", root).unwrap(),
            PathBuf::from("/pdk/a.lef")
        );
        assert_eq!(
            expand(path, "lef", "/fixed/a.lef", None).unwrap(),
            PathBuf::from("/fixed/a.lef")
        );
        assert!(expand(path, "lef", "$PDK_ROOTS/a.lef", root).is_err());
        assert!(expand(path, "lef", "$HOME/a.lef", root).is_err());
        assert!(expand(path, "lef", "$PDK_ROOT/a.lef", None).is_err());
    }

    // Cold points

    #[test]
    fn cold_point_needs_cold_study() {
        let config = Config::load(&root().join("tests/cases/config_cold")).unwrap();

        let message = config.point("tt_n41C_1v80", false).unwrap_err().to_string();
        assert!(message.contains("--cold-study"), "{message}");
        assert!(message.contains("-41"), "{message}");

        let point = config.point("tt_n41C_1v80", true).unwrap();
        assert_eq!(point.temp, -41.0);
    }

    #[test]
    fn point_at_minus_40_is_accepted() {
        let config = Config::load(&root().join("tests/cases/config_cold")).unwrap();
        assert_eq!(config.point("tt_n40C_1v80", false).unwrap().temp, -40.0);
        assert_eq!(config.point("tt_n40C_1v80", true).unwrap().temp, -40.0);
    }

    // Malformed files

    #[test]
    fn unknown_key_is_rejected() {
        // Key in points.toml
        let points = real_text("points.toml").replacen("temp = 25", "temp = 25\ncorner = \"tt\"", 1);
        assert_ne!(points, real_text("points.toml"));
        let dir = scratch(&[("points.toml", &points)]);
        let message = Config::load(&dir).unwrap_err().to_string();
        assert!(message.contains("points.toml"), "{message}");
        assert!(message.contains("corner"), "{message}");

        // Key in cells.toml
        let cells = real_text("cells.toml").replacen("class =", "drive = 1\nclass =", 1);
        let dir = scratch(&[("cells.toml", &cells)]);
        let message = Config::load(&dir).unwrap_err().to_string();
        assert!(message.contains("cells.toml"), "{message}");
        assert!(message.contains("drive"), "{message}");
    }

    #[test]
    fn missing_file_fails_naming_it() {
        for name in ["kit.toml", "points.toml", "cells.toml"] {
            let dir = scratch(&[]);
            std::fs::remove_file(dir.join(name)).unwrap();
            let message = Config::load(&dir).unwrap_err().to_string();
            assert!(message.contains(name), "{message}");
        }
    }

    #[test]
    fn garbled_files_fail_naming_them() {
        // Cut short
        let dir = scratch(&[("points.toml", "[[point]]\nname = \"tt_025C_1v80\"\nvdd = ")]);
        let message = Config::load(&dir).unwrap_err().to_string();
        assert!(message.contains("points.toml"), "{message}");

        // Without vdd
        let dir = scratch(&[(
            "points.toml",
            "[[point]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\ntemp = 25\n",
        )]);
        let message = Config::load(&dir).unwrap_err().to_string();
        assert!(message.contains("vdd"), "{message}");
    }

    #[test]
    fn bad_functions_are_rejected() {
        let cells = real_text("cells.toml");

        // Unbalanced parenthesis
        let garbled = cells.replacen("!((A1&A2) | B1)", "!((A1&A2) | B1", 1);
        assert_ne!(garbled, cells);
        let dir = scratch(&[("cells.toml", &garbled)]);
        let message = Config::load(&dir).unwrap_err().to_string();
        assert!(message.contains("cells.toml"), "{message}");
        assert!(message.contains("a21oi_1"), "{message}");

        // Input not on the cell
        let foreign = cells.replacen("!((A1&A2) | B1)", "!((A1&A3) | B1)", 1);
        let dir = scratch(&[("cells.toml", &foreign)]);
        let message = Config::load(&dir).unwrap_err().to_string();
        assert!(message.contains("A3"), "{message}");
    }

    #[test]
    fn duplicate_entries_are_rejected() {
        let points = format!(
            "{}\n[[point]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25\n",
            real_text("points.toml")
        );
        let dir = scratch(&[("points.toml", &points)]);
        let message = Config::load(&dir).unwrap_err().to_string();
        assert!(message.contains("twice"), "{message}");
    }

    // Point names

    fn one_point(name: &str, process: &str, vdd: &str, temp: &str) -> String {
        format!("[[point]]\nname = \"{name}\"\nprocess = \"{process}\"\nvdd = {vdd}\ntemp = {temp}\n")
    }

    fn load_points(points: &str) -> Result<Config> {
        let dir = scratch(&[("points.toml", points)]);
        Config::load(&dir)
    }

    fn refusal(points: &str) -> String {
        load_points(points).unwrap_err().to_string()
    }

    #[test]
    fn points_that_match_their_names_load() {
        let points = [
            one_point("tt_n40C_1v80", "tt", "1.8", "-40"),
            one_point("tt_025C_1v80", "tt", "1.80", "25"),
            one_point("tt_125C_1v20", "tt", "1.2", "125"),
            one_point("ss_n40C_1v28", "ss", "1.28", "-40"),
        ]
        .join("\n");
        let config = load_points(&points).unwrap();
        assert_eq!(config.points.len(), 4);
        assert_eq!(config.points[3].vdd, 1.28);
    }

    #[test]
    fn temperature_one_degree_off_its_name_is_refused() {
        for temp in ["24", "26"] {
            let message = refusal(&one_point("tt_025C_1v80", "tt", "1.8", temp));
            assert!(message.contains("points.toml"), "{message}");
            assert!(
                message.contains(&format!(
                    "point tt_025C_1v80: temp {temp} C differs from its name, which gives 25 C"
                )),
                "{message}"
            );
        }
    }

    #[test]
    fn supply_a_hundredth_off_its_name_is_refused() {
        for vdd in ["1.79", "1.81"] {
            let message = refusal(&one_point("tt_025C_1v80", "tt", vdd, "25"));
            assert!(
                message.contains(&format!(
                    "point tt_025C_1v80: vdd {vdd} V differs from its name, which gives 1.80 V"
                )),
                "{message}"
            );
        }
        let message = refusal(&one_point("ss_n40C_1v28", "ss", "1.27", "-40"));
        assert!(message.contains("vdd 1.27 V"), "{message}");
    }

    #[test]
    fn process_other_than_its_name_is_refused() {
        let message = refusal(&one_point("tt_025C_1v80", "ff", "1.8", "25"));
        assert!(
            message.contains("point tt_025C_1v80: process \"ff\" differs from its name, which gives \"tt\""),
            "{message}"
        );
    }

    #[test]
    fn negative_temperature_needs_n_in_the_name() {
        let message = refusal(&one_point("tt_040C_1v80", "tt", "1.8", "-40"));
        assert!(
            message.contains("temp -40 C differs from its name, which gives 40 C"),
            "{message}"
        );

        let message = refusal(&one_point("tt_n40C_1v80", "tt", "1.8", "40"));
        assert!(
            message.contains("temp 40 C differs from its name, which gives -40 C"),
            "{message}"
        );
    }

    #[test]
    fn free_names_are_taken_as_they_are() {
        let points = [
            one_point("hot_study", "ff", "1.65", "110"),
            one_point("tt_30C_1v80", "tt", "1.8", "25"),
        ]
        .join("\n");
        let config = load_points(&points).unwrap();
        assert_eq!(config.point("hot_study", false).unwrap().process, "ff");
        assert_eq!(config.point("tt_30C_1v80", false).unwrap().temp, 25.0);
    }

    #[test]
    fn supply_just_past_zero_is_refused() {
        let points = real_text("points.toml").replacen("vdd = 1.8", "vdd = 0.0", 1);
        let dir = scratch(&[("points.toml", &points)]);
        assert!(Config::load(&dir).is_err());
    }
}
