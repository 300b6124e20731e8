use crate::characterize::{generated_json, header_comment, version_line};
use crate::config::Config;
use crate::digest;
use crate::error::{Error, Result, read_text, write_text};
use crate::function;
use crate::kit;
use crate::liberty::reader::arc_place;
use crate::liberty::{Group, Value, cells_from_library, parser, read_back, write_group};
use crate::model::{CellModel, Point, State};
use crate::spice::cache::model_digest;
use crate::spice::pool::ngspice_version;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

struct PerCell {
    library: Group,
    cell: CellModel,
    sidecar: serde_json::Value,
    origin: String,
}

fn read_sidecar(library: &Path) -> Result<(PathBuf, serde_json::Value)> {
    let sidecar = library.with_extension("json");
    let text = read_text(&sidecar)?;
    let value = serde_json::from_str(&text).map_err(|e| Error::Parse {
        path: sidecar.clone(),
        message: e.to_string(),
    })?;
    Ok((sidecar, value))
}

fn recorded<'a>(sidecar: &Path, value: &'a serde_json::Value, key: &str) -> Result<&'a str> {
    value[key].as_str().ok_or_else(|| Error::Parse {
        path: sidecar.to_path_buf(),
        message: format!("names no {key} digest"),
    })
}

fn read_per_cell(file: &Path, point: &Point) -> Result<PerCell> {
    // Text against its digest
    let text = read_text(file)?;
    let garbled = |message: String| Error::Parse {
        path: file.to_path_buf(),
        message,
    };
    let (sidecar_path, sidecar) = read_sidecar(file)?;
    if digest::text(&text) != recorded(&sidecar_path, &sidecar, "liberty")? {
        return Err(garbled(format!(
            "its text is not the one that {} names, so it was edited after it was written",
            sidecar_path.display()
        )));
    }

    // One cell at the point
    let library = parser::parse(&text).map_err(&garbled)?;
    let cells = cells_from_library(&library).map_err(&garbled)?;
    let [cell] = &cells[..] else {
        return Err(garbled(format!("holds {} cells, not one", cells.len())));
    };
    let conditions = library.simple("default_operating_conditions");
    if conditions != Some(point.name.as_str()) {
        return Err(garbled(format!(
            "its operating conditions are {}, not {}",
            conditions.unwrap_or("absent"),
            point.name
        )));
    }

    // Sidecar cell and point
    let in_sidecar = |message: String| Error::Parse {
        path: sidecar_path.clone(),
        message,
    };
    if sidecar["cell"] != cell.name.as_str() {
        return Err(in_sidecar(format!(
            "is not the sidecar of {} at {}",
            cell.name, point.name
        )));
    }
    let named = sidecar["point"]["name"]
        .as_str()
        .ok_or_else(|| in_sidecar("names no point".to_string()))?;
    if named != point.name {
        return Err(in_sidecar(format!("sidecar names point {named}, not {}", point.name)));
    }

    // Conditions against the sidecar's states
    conditions_match_sidecar(cell, &sidecar)
        .map_err(|message| garbled(format!("{message} in {}", sidecar_path.display())))?;

    // Where the cell came from
    let commit = sidecar["provenance"]["commit"]
        .as_str()
        .ok_or_else(|| in_sidecar("names no commit of its inputs".to_string()))?;
    let origin = format!(
        "{}: {} {}, inputs of commit {commit}",
        cell.name,
        if committed_file(file) { "committed" } else { "fresh" },
        file.display()
    );
    Ok(PerCell {
        cell: cell.clone(),
        library,
        sidecar,
        origin,
    })
}

/// The `when` of each timing group must name the side states that the sidecar gives for
/// the tables of that group, no more and no fewer.
fn conditions_match_sidecar(cell: &CellModel, sidecar: &serde_json::Value) -> std::result::Result<(), String> {
    let inputs: Vec<String> = cell.inputs.iter().map(|pin| pin.name.clone()).collect();
    let shown = |states: &[State]| {
        let terms: Vec<String> = states.iter().map(|state| function::when(state, &inputs)).collect();
        format!("{{{}}}", terms.join(", "))
    };
    for output in &cell.outputs {
        for arc in &output.arcs {
            let Some(condition) = &arc.condition else {
                continue;
            };
            let place = arc_place(cell, output, arc);
            let mut named = function::condition_states(condition, &inputs, &arc.related_pin)
                .map_err(|e| format!("{place}: {e}"))?;
            named.sort();

            // every table of the group
            let group: Vec<&serde_json::Value> = sidecar["tables"]
                .as_array()
                .ok_or_else(|| format!("{place}: no tables"))?
                .iter()
                .filter(|t| {
                    t["output"] == output.name.as_str()
                        && t["related_pin"] == arc.related_pin.as_str()
                        && t["sense"] == arc.sense.liberty_name()
                })
                .collect();
            if group.is_empty() {
                return Err(format!("{place}: no table of this group"));
            }
            for table in group {
                let edge = table["edge"].as_str().unwrap_or("unnamed");
                let mut given = table["states"]
                    .as_array()
                    .ok_or_else(|| format!("{place}: the {edge} table lists no states"))?
                    .iter()
                    .map(|record| serde_json::from_value::<State>(record["state"].clone()))
                    .collect::<std::result::Result<Vec<State>, _>>()
                    .map_err(|e| format!("{place}: a state of the {edge} table: {e}"))?;
                given.sort();
                if given != named {
                    return Err(format!(
                        "{place}: `when` \"{}\" names the side states {}, but the {edge} table rests on {}",
                        condition.when,
                        shown(&named),
                        shown(&given)
                    ));
                }
            }
        }
    }
    Ok(())
}

/// A per-cell file under `liberty/POINT/` is a committed one; any other was characterised
/// in this build.
fn committed_file(file: &Path) -> bool {
    file.parent()
        .and_then(Path::parent)
        .and_then(Path::file_name)
        .is_some_and(|folder| folder == "liberty")
}

#[derive(serde::Serialize)]
struct MergedSidecars {
    generator: String,
    cells: Vec<serde_json::Value>,
}

/// One library holding every cell of the inputs, under the header of the
/// first. Headers, operating conditions and same-named templates must agree. Each
/// library comes with its file, which the messages name, since every per-cell library of a
/// point carries the same library name.
fn join_libraries(libraries: &[(PathBuf, Group)], library_name: &str) -> std::result::Result<Group, String> {
    let (first_file, first) = libraries.first().ok_or_else(|| "no library to merge".to_string())?;
    let first_label = first_file.display();

    for (file, other) in &libraries[1..] {
        let label = file.display();
        let ours = attribute_map(first);
        let theirs = attribute_map(other);
        let names: BTreeSet<&str> = ours.keys().chain(theirs.keys()).copied().collect();
        for name in names {
            let left = ours.get(name);
            let right = theirs.get(name);
            if left != right {
                return Err(format!(
                    "attribute `{name}` differs: {} in {first_label}, {} in {label}",
                    shown(left),
                    shown(right)
                ));
            }
        }
        let conditions = |g: &Group| -> Vec<Group> { g.groups_of("operating_conditions").cloned().collect() };
        if conditions(first) != conditions(other) {
            return Err(format!("operating_conditions differ between {first_label} and {label}"));
        }
    }

    let mut merged = Group::new("library", &[library_name]);
    merged.attributes = first.attributes.clone();

    // Header groups, each kept once
    let mut seen: BTreeMap<(String, Vec<String>), (Group, String)> = BTreeMap::new();
    for (file, lib) in libraries {
        for g in lib.groups.iter().filter(|g| g.kind != "cell") {
            let key = (g.kind.clone(), g.args.clone());
            match seen.get(&key) {
                Some((kept, source)) if kept != g => {
                    return Err(format!("{} differs between {source} and {}", g.label(), file.display()));
                }
                Some(_) => {}
                None => {
                    seen.insert(key, (g.clone(), file.display().to_string()));
                    merged.groups.push(g.clone());
                }
            }
        }
    }

    // Cell groups, each once
    let mut cells: BTreeMap<String, String> = BTreeMap::new();
    for (file, lib) in libraries {
        for cell in lib.groups_of("cell") {
            let name = cell.name().unwrap_or_default().to_string();
            if let Some(source) = cells.insert(name.clone(), file.display().to_string()) {
                return Err(format!(
                    "cell {name} is given twice, in {source} and in {}",
                    file.display()
                ));
            }
            merged.groups.push(cell.clone());
        }
    }
    Ok(merged)
}

fn attribute_map(g: &Group) -> BTreeMap<&str, Vec<&Value>> {
    let mut map: BTreeMap<&str, Vec<&Value>> = BTreeMap::new();
    for (name, value) in &g.attributes {
        map.entry(name.as_str()).or_default().push(value);
    }
    map
}

fn shown(values: Option<&Vec<&Value>>) -> String {
    let Some(values) = values else {
        return "absent".to_string();
    };
    values
        .iter()
        .map(|v| match v {
            Value::Simple(text) => format!("{text:?}"),
            Value::Complex(args) => format!("({})", args.join(", ")),
        })
        .collect::<Vec<_>>()
        .join(" ")
}

pub fn merge(config: &Config, point: &Point, output: &Path, files: &[PathBuf]) -> Result<()> {
    if files.is_empty() {
        return Err(Error::Other(format!(
            "no per-cell libraries to merge for {}",
            point.name
        )));
    }

    // Kit header
    let kit_library = parser::read_file(&config.kit.liberty)?;
    let header = kit::header(&kit_library).map_err(|message| Error::Parse {
        path: config.kit.liberty.clone(),
        message,
    })?;

    // Join under one header
    let parts = files
        .iter()
        .map(|file| read_per_cell(file, point))
        .collect::<Result<Vec<_>>>()?;
    let libraries: Vec<(PathBuf, Group)> = files
        .iter()
        .zip(&parts)
        .map(|(file, part)| (file.clone(), part.library.clone()))
        .collect();
    let merged = join_libraries(&libraries, &point.library_name()).map_err(Error::Other)?;
    let origins: Vec<String> = parts.iter().map(|p| p.origin.clone()).collect();
    let comment = header_comment(
        &format!(
            "Generated by uxtc merge from per-cell libraries at {}{}",
            point.name,
            point.extrapolation_suffix()
        ),
        &origins,
    )
    .map_err(Error::Other)?;
    let text = format!("{comment}\n{}", write_group(&merged));

    // Read back before keeping
    let cells: Vec<CellModel> = parts.iter().map(|p| p.cell.clone()).collect();
    read_back(&text, &header, &cells).map_err(|message| Error::Parse {
        path: output.to_path_buf(),
        message,
    })?;

    // Library and sidecars
    write_text(output, &text)?;
    let sidecars = MergedSidecars {
        generator: format!("Generated by uxtc merge {}", env!("CARGO_PKG_VERSION")),
        cells: parts.into_iter().map(|p| p.sidecar).collect(),
    };
    write_text(&output.with_extension("json"), &generated_json(&sidecars)?)?;
    println!("{}: {} cells", output.display(), files.len());
    Ok(())
}

/// Shows that committed per-cell libraries were made by this tree's sources, decks,
/// configuration and netlists, and that their text is the one that was written.
pub fn check_inputs(config: &Path, netlists: &Path, decks: &Path, files: &[PathBuf]) -> Result<()> {
    if files.is_empty() {
        return Err(Error::Other("no per-cell library to check".to_string()));
    }

    // This machine's simulator and models
    let models = Config::load(config)?.kit.models;
    let ngspice = version_line(&ngspice_version()?);
    let models_digest = model_digest(&models)?;

    // Digests of each file
    let mut stale = Vec::new();
    let mut edited = Vec::new();
    let mut elsewhere = Vec::new();
    for file in files {
        let (sidecar, value) = read_sidecar(file)?;
        let cell = value["cell"].as_str().ok_or_else(|| Error::Parse {
            path: sidecar.clone(),
            message: "names no cell".to_string(),
        })?;
        let netlist = netlists.join(format!("{cell}.spice"));
        if digest::inputs(config, decks, &netlist)? != recorded(&sidecar, &value, "inputs")? {
            stale.push(sidecar.display().to_string());
        }
        if digest::text(&read_text(file)?) != recorded(&sidecar, &value, "liberty")? {
            edited.push(file.display().to_string());
        }
        let made_with = |key: &str| {
            value["provenance"][key].as_str().ok_or_else(|| Error::Parse {
                path: sidecar.clone(),
                message: format!("names no {key} in its provenance"),
            })
        };
        if made_with("ngspice")? != ngspice || made_with("models_blake3")? != models_digest {
            elsewhere.push(sidecar.display().to_string());
        }
    }

    // One refusal naming every file
    let mut problems = Vec::new();
    if !stale.is_empty() {
        problems.push(format!(
            "made from other sources, decks, configuration or netlists than this tree's, so `make liberty` must write them again: {}",
            stale.join(", ")
        ));
    }
    if !edited.is_empty() {
        problems.push(format!(
            "edited after they were written, since their text is not the one that their sidecars name: {}",
            edited.join(", ")
        ));
    }
    if !elsewhere.is_empty() {
        problems.push(format!(
            "made with another ngspice or other device models than this machine's ({ngspice}, {}): {}",
            models.display(),
            elsewhere.join(", ")
        ));
    }
    if !problems.is_empty() {
        return Err(Error::Other(problems.join("; ")));
    }
    println!("{} per-cell libraries match this tree's inputs", files.len());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::fixtures::{header, inverter, mux, point, written};

    #[test]
    fn only_a_file_under_liberty_point_is_committed() {
        assert!(committed_file(Path::new(
            "liberty/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib"
        )));
        assert!(committed_file(Path::new(
            "/work/uxtc/liberty/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib"
        )));
        assert!(!committed_file(Path::new(
            "build/lib/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib"
        )));
        assert!(!committed_file(Path::new("liberty/sky130_fd_sc_hd__inv_1.lib")));
        assert!(!committed_file(Path::new("sky130_fd_sc_hd__inv_1.lib")));
    }

    /// The fixture mux as a per-cell file, with a sidecar whose S tables rest on the given
    /// states of A0 and A1 for each sense
    fn mux_files(name: &str, positive: &[(bool, bool)], negative: &[(bool, bool)]) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("target/tmp/conditions")
            .join(name);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let text = write_group(&crate::liberty::library(&header(), &at, "x", &[mux()], "").unwrap());
        let mut tables = Vec::new();
        for (sense, states) in [("positive_unate", positive), ("negative_unate", negative)] {
            for edge in ["rise", "fall"] {
                let states: Vec<serde_json::Value> = states
                    .iter()
                    .map(|&(a0, a1)| serde_json::json!({ "state": { "A0": a0, "A1": a1 } }))
                    .collect();
                tables.push(serde_json::json!({
                    "output": "X", "related_pin": "S", "sense": sense, "edge": edge, "states": states
                }));
            }
        }
        let sidecar = serde_json::json!({
            "cell": "sky130_fd_sc_hd__mux2_2",
            "point": { "name": "tt_025C_1v80" },
            "liberty": digest::text(&text),
            "provenance": { "commit": "0".repeat(40) },
            "tables": tables,
        });
        let file = folder.join("sky130_fd_sc_hd__mux2_2.lib");
        std::fs::write(&file, &text).unwrap();
        std::fs::write(file.with_extension("json"), sidecar.to_string()).unwrap();
        file
    }

    #[test]
    fn a_when_must_name_the_states_that_the_sidecar_gives_for_its_group() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let file = mux_files("good", &[(false, true)], &[(true, false)]);
        assert_eq!(read_per_cell(&file, &at).unwrap().cell, mux());

        // a state that the sidecar does not give
        let file = mux_files("other", &[(true, true)], &[(true, false)]);
        let message = read_per_cell(&file, &at).err().expect("refused").to_string();
        assert!(message.starts_with(&file.display().to_string()), "{message}");
        assert!(message.contains("pin (X), related pin S (positive_unate)"), "{message}");
        assert!(
            message.contains("names the side states {!A0&A1}, but the rise table rests on {A0&A1}"),
            "{message}"
        );
        assert!(
            message.contains(&file.with_extension("json").display().to_string()),
            "{message}"
        );

        // one state more in the sidecar
        let file = mux_files("more", &[(false, true)], &[(true, false), (false, false)]);
        let message = read_per_cell(&file, &at).err().expect("refused").to_string();
        assert!(message.contains("related pin S (negative_unate)"), "{message}");
        assert!(message.contains("rests on {!A0&!A1, A0&!A1}"), "{message}");

        // no table of the group
        let file = mux_files("none", &[(false, true)], &[(true, false)]);
        let sidecar = file.with_extension("json");
        let mut value: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&sidecar).unwrap()).unwrap();
        value["tables"].as_array_mut().unwrap().truncate(2);
        std::fs::write(&sidecar, value.to_string()).unwrap();
        let message = read_per_cell(&file, &at).err().expect("refused").to_string();
        assert!(
            message.contains("related pin S (negative_unate): no table of this group"),
            "{message}"
        );
    }

    /// Each library as if read from a file of its own, lib0.lib, lib1.lib and so on
    fn in_files(libraries: Vec<Group>) -> Vec<(PathBuf, Group)> {
        libraries
            .into_iter()
            .enumerate()
            .map(|(index, library)| (PathBuf::from(format!("lib{index}.lib")), library))
            .collect()
    }

    #[test]
    fn merge_joins_cells_under_one_header() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let a = written(&[mux()], &at);
        let b = written(&[inverter()], &at);
        let merged = join_libraries(&in_files(vec![a.clone(), b]), "sky130_uxtc__tt_025C_1v80").unwrap();
        assert_eq!(merged.name(), Some("sky130_uxtc__tt_025C_1v80"));
        assert_eq!(merged.attributes, a.attributes);
        let cells: Vec<&str> = merged.groups_of("cell").filter_map(Group::name).collect();
        assert_eq!(cells, vec!["sky130_fd_sc_hd__mux2_2", "sky130_fd_sc_hd__inv_1"]);
        assert_eq!(merged.groups_of("operating_conditions").count(), 1);
        assert_eq!(merged.groups_of("lu_table_template").count(), 3);
        assert_eq!(cells_from_library(&merged).unwrap(), vec![mux(), inverter()]);
    }

    #[test]
    fn merge_refuses_mixed_points() {
        let cold = written(&[mux()], &point("tt_n40C_1v80", 1.8, -40.0));
        let hot = written(&[inverter()], &point("tt_n40C_1v80", 1.8, 125.0));
        let message = join_libraries(&in_files(vec![cold.clone(), hot.clone()]), "x").unwrap_err();
        assert!(message.contains("nom_temperature"), "{message}");
        assert!(
            message.contains(" in lib0.lib, ") && message.ends_with(" in lib1.lib"),
            "{message}"
        );
        let message = join_libraries(&in_files(vec![hot, cold]), "x").unwrap_err();
        assert!(message.contains("nom_temperature"), "{message}");
    }

    #[test]
    fn merge_refuses_other_operating_conditions() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let a = written(&[mux()], &at);
        let mut b = written(&[inverter()], &at);
        let conditions = b.groups.iter_mut().find(|g| g.kind == "operating_conditions").unwrap();
        conditions.attributes.retain(|(n, _)| n != "temperature");
        conditions.push_simple("temperature", "125.00000");
        let message = join_libraries(&in_files(vec![a, b]), "x").unwrap_err();
        assert!(message.contains("operating_conditions"), "{message}");
    }

    #[test]
    fn merge_refuses_a_missing_or_changed_attribute() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let a = written(&[mux()], &at);
        let mut b = written(&[inverter()], &at);
        b.attributes.retain(|(n, _)| n != "slew_derate_from_library");
        let message = join_libraries(&in_files(vec![a.clone(), b]), "x").unwrap_err();
        assert!(message.contains("slew_derate_from_library"), "{message}");

        let mut b = written(&[inverter()], &at);
        b.attributes.retain(|(n, _)| n != "comment");
        b.push_simple("comment", "other run");
        let message = join_libraries(&in_files(vec![a, b]), "x").unwrap_err();
        assert!(message.contains("comment"), "{message}");
    }

    #[test]
    fn merge_refuses_a_cell_twice() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let a = written(&[mux(), inverter()], &at);
        let b = written(&[inverter()], &at);
        let message = join_libraries(&in_files(vec![a, b]), "x").unwrap_err();
        assert_eq!(
            message,
            "cell sky130_fd_sc_hd__inv_1 is given twice, in lib0.lib and in lib1.lib"
        );
        assert!(join_libraries(&[], "x").is_err());
    }
}
