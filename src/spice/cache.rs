use crate::error::{Error, Result, read_text, write_text};
use std::path::{Path, PathBuf};

/// Tagged lines, one entry a run
#[derive(Debug, Clone)]
pub struct Cache {
    pub dir: PathBuf,
    /// model tree and ngspice version digest
    pub environment: String,
}

impl Cache {
    pub fn new(dir: &Path, environment: String) -> Cache {
        Cache {
            dir: dir.to_path_buf(),
            environment,
        }
    }

    /// A run's output follows from its circuit and its own commands alone, since every run
    /// sets each option, source and load that it depends on.
    pub fn key(&self, circuit: &str, run: &str, includes: &[PathBuf]) -> Result<String> {
        // circuit and run text
        let mut hasher = blake3::Hasher::new();
        hasher.update(b"circuit\0");
        hasher.update(circuit.as_bytes());
        hasher.update(b"\0run\0");
        hasher.update(run.as_bytes());

        // included netlists
        for path in includes {
            let text = read_text(path)?;
            hasher.update(b"\0include\0");
            hasher.update(text.as_bytes());
        }

        // models and ngspice version
        hasher.update(b"\0environment\0");
        hasher.update(self.environment.as_bytes());
        Ok(hasher.finalize().to_hex().to_string())
    }

    fn entry(&self, key: &str) -> PathBuf {
        self.dir.join(&key[..2]).join(format!("{key}.out"))
    }

    pub fn get(&self, key: &str) -> Option<String> {
        std::fs::read_to_string(self.entry(key)).ok()
    }

    /// Removes an entry that did not parse, so that the deck runs again.
    pub fn remove(&self, key: &str) {
        let _ = std::fs::remove_file(self.entry(key));
    }

    /// Written by rename, so that a reader on another worker or host never sees half an
    /// entry.
    pub fn put(&self, key: &str, lines: &str) -> Result<()> {
        write_text(&self.entry(key), lines)
    }
}

/// Digest of the model file and of every file that it reaches through `.include` or
/// `.lib FILE SECTION`, in every section, by path and content. The combined sky130 models
/// reach files outside their own folder, such as the special devices in libs.ref.
pub fn model_digest(models: &Path) -> Result<String> {
    // every file that the models reach
    let mut seen = std::collections::BTreeMap::new();
    let mut stack = vec![canonical(models)?];
    while let Some(path) = stack.pop() {
        if seen.contains_key(&path) {
            continue;
        }
        let bytes = std::fs::read(&path).map_err(|source| Error::Io {
            path: path.clone(),
            source,
        })?;
        let folder = path.parent().map(Path::to_path_buf).unwrap_or_default();

        // files named by .include or .lib
        for line in String::from_utf8_lossy(&bytes).lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let reaches = match words.as_slice() {
                [keyword, file, ..] if keyword.eq_ignore_ascii_case(".include") => Some(*file),
                [keyword, file, _, ..] if keyword.eq_ignore_ascii_case(".lib") => Some(*file),
                _ => None,
            };
            if let Some(file) = reaches {
                let file = file.trim_matches(|c| c == '"' || c == '\'');
                stack.push(
                    canonical(&folder.join(file)).map_err(|e| {
                        Error::Kit(format!("{} reaches a file that cannot be read: {e}", path.display()))
                    })?,
                );
            }
        }
        seen.insert(path, bytes);
    }

    // path and content of each
    let mut hasher = blake3::Hasher::new();
    for (path, bytes) in &seen {
        hasher.update(path.to_string_lossy().as_bytes());
        hasher.update(b"\0");
        hasher.update(bytes);
        hasher.update(b"\0");
    }
    Ok(hasher.finalize().to_hex().to_string())
}

fn canonical(path: &Path) -> Result<PathBuf> {
    std::fs::canonicalize(path).map_err(|source| Error::Io {
        path: path.to_path_buf(),
        source,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("uxtc-cache-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn key_follows_deck_includes_and_environment() {
        let dir = scratch("key");
        let netlist = dir.join("cell.spice");
        std::fs::write(&netlist, ".subckt a\n.ends\n").unwrap();
        let cache = Cache::new(&dir, "models 1".into());
        let k1 = cache.key("circuit", "run", std::slice::from_ref(&netlist)).unwrap();
        assert_eq!(k1, cache.key("circuit", "run", std::slice::from_ref(&netlist)).unwrap());
        assert_ne!(
            k1,
            cache.key("circuit ", "run", std::slice::from_ref(&netlist)).unwrap()
        );
        assert_ne!(
            k1,
            cache.key("circuit", "run ", std::slice::from_ref(&netlist)).unwrap()
        );
        // the circuit and run boundary counts
        assert_ne!(k1, cache.key("circuitr", "un", std::slice::from_ref(&netlist)).unwrap());
        std::fs::write(&netlist, ".subckt a\nc1 a 0 1f\n.ends\n").unwrap();
        assert_ne!(k1, cache.key("circuit", "run", std::slice::from_ref(&netlist)).unwrap());
        let other = Cache::new(&dir, "models 2".into());
        assert_ne!(
            cache.key("circuit", "run", std::slice::from_ref(&netlist)).unwrap(),
            other.key("circuit", "run", &[netlist]).unwrap()
        );
    }

    #[test]
    fn missing_include_fails() {
        let dir = scratch("missing");
        let cache = Cache::new(&dir, String::new());
        assert!(cache.key("circuit", "run", &[dir.join("none.spice")]).is_err());
    }

    #[test]
    fn model_digest_follows_includes_and_libraries_out_of_the_folder() {
        let dir = scratch("models");
        std::fs::create_dir_all(dir.join("combined/corners")).unwrap();
        std::fs::create_dir_all(dir.join("ref")).unwrap();
        let models = dir.join("combined/models.lib.spice");
        std::fs::write(
            &models,
            ".lib tt\n.include corners/tt.spice\n.endl tt\n.lib ss\n.lib \"other.lib\" ss\n.endl ss\n",
        )
        .unwrap();
        std::fs::write(
            dir.join("combined/corners/tt.spice"),
            ".include \"../../ref/special.spice\"\n",
        )
        .unwrap();
        std::fs::write(dir.join("combined/other.lib"), "* other\n").unwrap();
        std::fs::write(dir.join("ref/special.spice"), ".model a nmos\n").unwrap();
        let first = model_digest(&models).unwrap();
        assert_eq!(first, model_digest(&models).unwrap());

        // a file outside the model folder
        std::fs::write(dir.join("ref/special.spice"), ".model b nmos\n").unwrap();
        let second = model_digest(&models).unwrap();
        assert_ne!(first, second);
        // a file of another section
        std::fs::write(dir.join("combined/other.lib"), "* changed\n").unwrap();
        assert_ne!(second, model_digest(&models).unwrap());

        // a named file that is missing
        std::fs::remove_file(dir.join("combined/other.lib")).unwrap();
        assert!(model_digest(&models).is_err());
    }

    #[test]
    fn put_then_get_then_remove() {
        let dir = scratch("entry");
        let cache = Cache::new(&dir, String::new());
        let key = cache.key("circuit", "run", &[]).unwrap();
        assert!(cache.get(&key).is_none());
        cache.put(&key, "UXTC r1 1\n").unwrap();
        assert_eq!(cache.get(&key).unwrap(), "UXTC r1 1\n");
        cache.remove(&key);
        assert!(cache.get(&key).is_none());
    }
}
