use crate::characterize::TEMPLATES;
use crate::error::{Error, Result};
use std::path::{Path, PathBuf};

/// Covers the characteriser's sources as hashed at build time, the deck templates, the
/// configuration and the netlist. Files go in by name, so that two clones in other folders
/// give the same digest.
pub fn inputs(config: &Path, decks: &Path, netlist: &Path) -> Result<String> {
    // sources, hashed at build time
    let mut hasher = blake3::Hasher::new();
    hasher.update(env!("UXTC_SOURCE_DIGEST").as_bytes());

    // templates, configuration and netlist
    let mut files: Vec<PathBuf> = TEMPLATES.iter().map(|name| decks.join(name)).collect();
    files.extend(listed(config, "toml")?);
    files.push(netlist.to_path_buf());

    // name, length and text of each
    for file in &files {
        let text = std::fs::read(file).map_err(|source| Error::Io {
            path: file.clone(),
            source,
        })?;
        let name = file
            .file_name()
            .map(|n| n.to_string_lossy().into_owned())
            .unwrap_or_default();
        hasher.update(name.as_bytes());
        hasher.update(&(text.len() as u64).to_le_bytes());
        hasher.update(&text);
    }
    Ok(hasher.finalize().to_hex().to_string())
}

/// Digest of a written file's text, which its sidecar carries so that an edit is found.
pub fn text(text: &str) -> String {
    blake3::hash(text.as_bytes()).to_hex().to_string()
}

/// Sources behind the build digest
pub fn sources() -> Vec<&'static str> {
    env!("UXTC_DIGEST_SOURCES").split(' ').collect()
}

fn listed(folder: &Path, extension: &str) -> Result<Vec<PathBuf>> {
    let entries = std::fs::read_dir(folder).map_err(|source| Error::Io {
        path: folder.to_path_buf(),
        source,
    })?;

    // files with the extension
    let mut files = Vec::new();
    for entry in entries {
        let path = entry
            .map_err(|source| Error::Io {
                path: folder.to_path_buf(),
                source,
            })?
            .path();
        if path.is_file() && path.extension().is_some_and(|e| e == extension) {
            files.push(path);
        }
    }

    // at least one, sorted
    if files.is_empty() {
        return Err(Error::Other(format!("{} holds no .{extension} file", folder.display())));
    }
    files.sort();
    Ok(files)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tree(name: &str) -> PathBuf {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let folder = root.join("target/tmp/digest").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("decks")).unwrap();
        std::fs::create_dir_all(folder.join("config")).unwrap();
        for template in TEMPLATES {
            std::fs::write(folder.join("decks").join(template), format!("* {template}\n")).unwrap();
        }
        std::fs::write(folder.join("config/cells.toml"), "# cells\n").unwrap();
        std::fs::write(folder.join("cell.spice"), ".subckt x a\n.ends\n").unwrap();
        folder
    }

    fn of(folder: &Path) -> Result<String> {
        inputs(
            &folder.join("config"),
            &folder.join("decks"),
            &folder.join("cell.spice"),
        )
    }

    #[test]
    fn equal_trees_in_other_folders_give_one_digest() {
        assert_eq!(of(&tree("first")).unwrap(), of(&tree("second")).unwrap());
    }

    #[test]
    fn a_changed_template_configuration_or_netlist_changes_the_digest() {
        let base = of(&tree("base")).unwrap();
        for (file, text) in [
            ("decks/timing_run.sp", "* timing_run.sp\n.temp 27\n"),
            ("config/cells.toml", "# cells\n\n"),
            ("cell.spice", ".subckt x a\nc1 a 0 1f\n.ends\n"),
        ] {
            let folder = tree("changed");
            std::fs::write(folder.join(file), text).unwrap();
            assert_ne!(of(&folder).unwrap(), base, "{file}");
        }
        let folder = tree("added");
        std::fs::write(folder.join("config/extra.toml"), "# extra\n").unwrap();
        assert_ne!(of(&folder).unwrap(), base);
    }

    #[test]
    fn a_deck_of_a_later_stage_leaves_the_digest_alone() {
        let base = of(&tree("later_base")).unwrap();
        let folder = tree("later");
        std::fs::create_dir_all(folder.join("decks/paths")).unwrap();
        std::fs::write(folder.join("decks/paths/path_run.sp"), "* path\n").unwrap();
        assert_eq!(of(&folder).unwrap(), base);
    }

    #[test]
    fn a_missing_netlist_template_or_configuration_fails() {
        let folder = tree("missing");
        std::fs::remove_file(folder.join("cell.spice")).unwrap();
        assert!(of(&folder).unwrap_err().to_string().contains("cell.spice"));
        let folder = tree("missing_template");
        std::fs::remove_file(folder.join("decks/still_run.sp")).unwrap();
        assert!(of(&folder).unwrap_err().to_string().contains("still_run.sp"));
        let folder = tree("empty");
        std::fs::remove_file(folder.join("config/cells.toml")).unwrap();
        assert!(of(&folder).is_err());
    }

    #[test]
    fn the_build_digest_covers_the_characteriser_and_not_the_later_stages() {
        let sources = sources();
        for covered in [
            "src/characterize/mod.rs",
            "src/spice/deck.rs",
            "src/liberty/writer.rs",
            "src/model.rs",
            "src/digest.rs",
            "src/config/points.rs",
        ] {
            assert!(sources.contains(&covered), "{covered} is not in {sources:?}");
        }
        for outside in [
            "src/main.rs",
            "src/lib.rs",
            "src/committed.rs",
            "src/designs.rs",
            "src/flow.rs",
            "src/supply.rs",
            "src/paths/mod.rs",
            "src/paths/deck.rs",
        ] {
            assert!(!sources.contains(&outside), "{outside} is in {sources:?}");
        }
    }

    #[test]
    fn a_text_digest_follows_every_byte() {
        assert_eq!(text("capacitance : 0.0025;\n"), text("capacitance : 0.0025;\n"));
        assert_ne!(text("capacitance : 0.0025;\n"), text("capacitance : 0.0050;\n"));
    }
}
