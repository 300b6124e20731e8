use crate::error::{Error, Result};
use std::path::{Path, PathBuf};

/// Digest of everything that shapes a per-cell library: the crate's sources, every deck
/// template, the configuration and the cell's netlist. Files are taken by name, so that
/// two clones in other folders give the same digest.
pub fn digest(config: &Path, decks: &Path, netlist: &Path) -> Result<String> {
    let mut hasher = blake3::Hasher::new();
    hasher.update(env!("UXTC_SOURCE_DIGEST").as_bytes());
    let mut files = listed(decks, "sp")?;
    files.extend(listed(config, "toml")?);
    files.push(netlist.to_path_buf());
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

/// Files of a folder with one extension, sorted by name.
fn listed(folder: &Path, extension: &str) -> Result<Vec<PathBuf>> {
    let entries = std::fs::read_dir(folder).map_err(|source| Error::Io {
        path: folder.to_path_buf(),
        source,
    })?;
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
        let folder = root.join("target/tmp/inputs").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        for (sub, file, text) in [
            ("decks", "cell.sp", "* cell\n"),
            ("decks", "run.sp", "* run\n"),
            ("config", "cells.toml", "# cells\n"),
        ] {
            std::fs::create_dir_all(folder.join(sub)).unwrap();
            std::fs::write(folder.join(sub).join(file), text).unwrap();
        }
        std::fs::write(folder.join("cell.spice"), ".subckt x a\n.ends\n").unwrap();
        folder
    }

    fn of(folder: &Path) -> Result<String> {
        digest(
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
    fn a_changed_deck_configuration_or_netlist_changes_the_digest() {
        let base = of(&tree("base")).unwrap();
        for (file, text) in [
            ("decks/run.sp", "* run\n.temp 27\n"),
            ("config/cells.toml", "# cells\n\n"),
            ("cell.spice", ".subckt x a\nc1 a 0 1f\n.ends\n"),
        ] {
            let folder = tree("changed");
            std::fs::write(folder.join(file), text).unwrap();
            assert_ne!(of(&folder).unwrap(), base, "{file}");
        }
        let folder = tree("added");
        std::fs::write(folder.join("decks/extra.sp"), "* extra\n").unwrap();
        assert_ne!(of(&folder).unwrap(), base);
    }

    #[test]
    fn a_missing_netlist_or_an_empty_deck_folder_fails() {
        let folder = tree("missing");
        std::fs::remove_file(folder.join("cell.spice")).unwrap();
        assert!(of(&folder).unwrap_err().to_string().contains("cell.spice"));
        let folder = tree("empty");
        std::fs::remove_file(folder.join("decks/cell.sp")).unwrap();
        std::fs::remove_file(folder.join("decks/run.sp")).unwrap();
        assert!(of(&folder).is_err());
    }
}
