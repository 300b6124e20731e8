use crate::error::{Error, Result, read_text, workers_refused, write_text};
use crate::liberty::parser;
use crate::model::Point;
use std::path::Path;
use std::process::Command;

pub const CELL_PREFIX: &str = "sky130_fd_sc_hd__";

// Cell stages of a timed path, at the least
pub const MINIMUM_STAGES: usize = 6;

/// A cell's name without the library's prefix
pub fn short(cell: &str) -> &str {
    cell.strip_prefix(CELL_PREFIX).unwrap_or(cell)
}

/// The short names of cells that a library lacks, such as "fa_1 and inv_1"
pub fn lacking(cells: &[String]) -> String {
    cells.iter().map(|c| short(c)).collect::<Vec<_>>().join(" and ")
}

/// A tool's run, with its log written beside the outputs. A tool that cannot start or
/// exits non-zero fails naming the log.
pub fn run_tool(program: &str, arguments: &[&str], environment: &[(&str, &Path)], log: &Path) -> Result<String> {
    let output = Command::new(program)
        .args(arguments)
        .envs(environment.iter().map(|(k, v)| (*k, v.as_os_str())))
        .output()
        .map_err(|e| Error::Other(format!("{program} did not start: {e}")))?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    if let Some(folder) = log.parent() {
        std::fs::create_dir_all(folder).map_err(|source| Error::Io {
            path: folder.to_path_buf(),
            source,
        })?;
    }
    write_text(log, &format!("{stdout}{stderr}"))?;
    if !output.status.success() {
        return Err(Error::Other(format!(
            "{program} failed ({}), see {}",
            output.status,
            log.display()
        )));
    }
    if !stderr.trim().is_empty() {
        return Err(Error::Other(format!(
            "{program} wrote to stderr, see {}",
            log.display()
        )));
    }
    Ok(stdout)
}

/// An OpenSTA script run without its banner, with its log beside the outputs
pub fn run_opensta(script: &Path, environment: &[(&str, &Path)], log: &Path) -> Result<String> {
    run_tool(
        "sta",
        &["-no_splash", "-exit", &script.to_string_lossy()],
        environment,
        log,
    )
}

/// A pool of `workers` threads, each running one tool or deck at a time
pub fn worker_pool(workers: usize) -> Result<rayon::ThreadPool> {
    rayon::ThreadPoolBuilder::new()
        .num_threads(workers)
        .build()
        .map_err(|e| workers_refused(workers, e))
}

/// The release that ngspice's banner names, such as "ngspice 45" for
/// "** ngspice-45 : Circuit level simulation program"
pub fn ngspice_release(banner: &str) -> std::result::Result<String, String> {
    banner
        .split_whitespace()
        .find_map(|word| word.strip_prefix("ngspice-"))
        .filter(|release| !release.is_empty() && release.chars().all(|c| c.is_ascii_alphanumeric() || c == '.'))
        .map(|release| format!("ngspice {release}"))
        .ok_or_else(|| format!("no ngspice release in: {banner}"))
}

/// A merged library and its sidecar must stand for `point`: the library's operating
/// conditions and nominal values, and the point of every cell in the sidecar, give its
/// name, supply and temperature. A library saved under another point's name fails.
pub fn check_library_point(library: &Path, point: &Point) -> Result<()> {
    let refuse = |path: &Path, message: String| Error::Parse {
        path: path.to_path_buf(),
        message: format!("{message}, so it does not stand for {}", point.name),
    };
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-6 * b.abs().max(1.0);

    // operating conditions and nominal values
    let group = parser::read_file(library)?;
    let named = group.simple("default_operating_conditions").unwrap_or("none");
    if named != point.name {
        return Err(refuse(library, format!("its default operating conditions are {named}")));
    }
    let conditions = group
        .find("operating_conditions", &point.name)
        .ok_or_else(|| refuse(library, format!("it has no operating_conditions ({})", point.name)))?;
    for (owner, voltage, temperature) in [
        (conditions, "voltage", "temperature"),
        (&group, "nom_voltage", "nom_temperature"),
    ] {
        let vdd = owner.number(voltage).map_err(|m| refuse(library, m))?;
        let temp = owner.number(temperature).map_err(|m| refuse(library, m))?;
        if !same(vdd, point.vdd) || !same(temp, point.temp) {
            return Err(refuse(
                library,
                format!("its {voltage} is {vdd} V and its {temperature} {temp} C"),
            ));
        }
    }

    // the point of every cell in the sidecar
    let sidecar = library.with_extension("json");
    let value: serde_json::Value = serde_json::from_str(&read_text(&sidecar)?).map_err(|e| Error::Parse {
        path: sidecar.clone(),
        message: e.to_string(),
    })?;
    let cells = value["cells"]
        .as_array()
        .filter(|cells| !cells.is_empty())
        .ok_or_else(|| refuse(&sidecar, "it lists no cells".to_string()))?;
    for cell in cells {
        let name = cell["cell"].as_str().unwrap_or("a cell");
        let at = &cell["point"];
        let fits = at["name"].as_str() == Some(point.name.as_str())
            && at["process"].as_str() == Some(point.process.as_str())
            && at["vdd"].as_f64().is_some_and(|v| same(v, point.vdd))
            && at["temp"].as_f64().is_some_and(|t| same(t, point.temp));
        if !fits {
            return Err(refuse(&sidecar, format!("it gives {name} the point {at}")));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_release_is_read_from_the_banner() {
        assert_eq!(
            ngspice_release("** ngspice-45 : Circuit level simulation program").unwrap(),
            "ngspice 45"
        );
        assert_eq!(ngspice_release("ngspice-44.2 : x").unwrap(), "ngspice 44.2");
        assert!(ngspice_release("** ngspice : Circuit level simulation program").is_err());
        assert!(ngspice_release("** ngspice- : x").is_err());
        assert!(ngspice_release("").is_err());
    }

    #[test]
    fn a_cell_name_loses_the_library_prefix_only() {
        assert_eq!(short("sky130_fd_sc_hd__fa_1"), "fa_1");
        assert_eq!(short("fa_1"), "fa_1");
        assert_eq!(
            lacking(&["sky130_fd_sc_hd__fa_1".into(), "sky130_fd_sc_hd__inv_1".into()]),
            "fa_1 and inv_1"
        );
        assert_eq!(lacking(&[]), "");
    }

    /// The committed per-cell files of inv_1 and nand2_1 at `point`, merged into a scratch
    /// folder
    fn merged(scratch: &str, point: &str) -> std::path::PathBuf {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = crate::config::Config::load(&root.join("config")).unwrap();
        let folder = root.join("target/tmp/flow").join(scratch);
        let _ = std::fs::remove_dir_all(&folder);
        let files: Vec<std::path::PathBuf> = ["inv_1", "nand2_1"]
            .iter()
            .map(|c| root.join(format!("liberty/{point}/sky130_fd_sc_hd__{c}.lib")))
            .collect();
        let output = folder.join(format!("{point}.lib"));
        crate::committed::merge(&config, config.point(point, false).unwrap(), &output, &files).unwrap();
        output
    }

    fn point(name: &str) -> Point {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = crate::config::Config::load(&root.join("config")).unwrap();
        config.point(name, false).unwrap().clone()
    }

    #[test]
    fn a_library_stands_for_its_own_point_only() {
        let cool = merged("cool", "tt_025C_1v80");
        check_library_point(&cool, &point("tt_025C_1v80")).unwrap();

        // the 125 C library saved under the 25 C name
        let hot = merged("hot", "tt_125C_1v80");
        let renamed = hot.with_file_name("tt_025C_1v80.lib");
        std::fs::rename(&hot, &renamed).unwrap();
        std::fs::rename(hot.with_extension("json"), renamed.with_extension("json")).unwrap();
        let message = check_library_point(&renamed, &point("tt_025C_1v80"))
            .unwrap_err()
            .to_string();
        assert!(message.contains("operating conditions are tt_125C_1v80"), "{message}");
        assert!(message.contains("does not stand for tt_025C_1v80"), "{message}");
    }

    #[test]
    fn conditions_or_a_sidecar_of_another_point_fail() {
        let library = merged("edited", "tt_025C_1v80");
        let text = std::fs::read_to_string(&library).unwrap();
        let sidecar = std::fs::read_to_string(library.with_extension("json")).unwrap();
        let at = point("tt_025C_1v80");
        let with = |library_text: &str, sidecar_text: &str| {
            std::fs::write(&library, library_text).unwrap();
            std::fs::write(library.with_extension("json"), sidecar_text).unwrap();
            check_library_point(&library, &at).map_err(|e| e.to_string())
        };
        assert!(with(&text, &sidecar).is_ok());

        // the conditions' temperature just inside and just past a millionth of 25 C
        let temperature = "    temperature : 25.000000;";
        assert!(text.contains(temperature));
        assert!(with(&text.replace(temperature, "    temperature : 25.000020;"), &sidecar).is_ok());
        assert!(with(&text.replace(temperature, "    temperature : 25.000030;"), &sidecar).is_err());

        // the conditions' temperature, the nominal supply, or no conditions
        for (from, to) in [
            ("    temperature : 25.000000;", "    temperature : 26.000000;"),
            ("  nom_voltage : 1.8000000;", "  nom_voltage : 1.2000000;"),
            (
                "operating_conditions (\"tt_025C_1v80\")",
                "operating_conditions (\"other\")",
            ),
        ] {
            assert!(text.contains(from), "{from}");
            assert!(with(&text.replace(from, to), &sidecar).is_err(), "{to}");
        }

        // a cell of the sidecar at another point, a sidecar without cells, or none
        for (from, to) in [
            ("\"temp\": 25.0", "\"temp\": 125.0"),
            ("\"process\": \"tt\"", "\"process\": \"ss\""),
        ] {
            let other = sidecar.replacen(from, to, 1);
            assert_ne!(other, sidecar, "{from}");
            assert!(with(&text, &other).unwrap_err().contains("the point"), "{to}");
        }
        assert!(with(&text, "{\"cells\": []}").unwrap_err().contains("no cells"));
        assert!(with(&text, "{\"cells\": [").is_err());
        std::fs::write(&library, &text).unwrap();
        std::fs::remove_file(library.with_extension("json")).unwrap();
        assert!(check_library_point(&library, &at).is_err());
    }
}
