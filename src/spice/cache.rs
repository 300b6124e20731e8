use crate::error::{Error, Result, read_text};
use std::path::{Path, PathBuf};

/// Content-addressed store of the tagged output lines of ngspice runs.
#[derive(Debug, Clone)]
pub struct Cache {
    pub dir: PathBuf,
    /// digest of the model tree and the ngspice version line
    pub environment: String,
}

impl Cache {
    pub fn new(dir: &Path, environment: String) -> Cache {
        Cache {
            dir: dir.to_path_buf(),
            environment,
        }
    }

    pub fn key(&self, deck_text: &str, includes: &[PathBuf]) -> Result<String> {
        let mut hasher = blake3::Hasher::new();
        hasher.update(b"deck\0");
        hasher.update(deck_text.as_bytes());
        for path in includes {
            let text = read_text(path)?;
            hasher.update(b"\0include\0");
            hasher.update(text.as_bytes());
        }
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

    /// Writes to a temporary file and renames it, so that a reader on another
    /// worker or host never sees half an entry.
    pub fn put(&self, key: &str, lines: &str) -> Result<()> {
        let path = self.entry(key);
        let parent = path.parent().expect("entry has a folder");
        std::fs::create_dir_all(parent).map_err(|source| Error::Io {
            path: parent.to_path_buf(),
            source,
        })?;
        let temporary = parent.join(format!(
            ".{key}.{}.{:?}.tmp",
            std::process::id(),
            std::thread::current().id()
        ));
        std::fs::write(&temporary, lines).map_err(|source| Error::Io {
            path: temporary.clone(),
            source,
        })?;
        std::fs::rename(&temporary, &path).map_err(|source| Error::Io { path, source })
    }
}

/// Digest of every file under the model folder, by relative path and content.
pub fn tree_digest(root: &Path) -> Result<String> {
    let mut files = Vec::new();
    collect(root, &mut files)?;
    files.sort();
    let mut hasher = blake3::Hasher::new();
    for path in files {
        let bytes = std::fs::read(&path).map_err(|source| Error::Io {
            path: path.clone(),
            source,
        })?;
        hasher.update(path.strip_prefix(root).unwrap_or(&path).to_string_lossy().as_bytes());
        hasher.update(b"\0");
        hasher.update(&bytes);
        hasher.update(b"\0");
    }
    Ok(hasher.finalize().to_hex().to_string())
}

fn collect(dir: &Path, files: &mut Vec<PathBuf>) -> Result<()> {
    let entries = std::fs::read_dir(dir).map_err(|source| Error::Io {
        path: dir.to_path_buf(),
        source,
    })?;
    for entry in entries {
        let path = entry
            .map_err(|source| Error::Io {
                path: dir.to_path_buf(),
                source,
            })?
            .path();
        if path.is_dir() {
            collect(&path, files)?;
        } else {
            files.push(path);
        }
    }
    Ok(())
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
        let k1 = cache.key("deck", &[netlist.clone()]).unwrap();
        assert_eq!(k1, cache.key("deck", &[netlist.clone()]).unwrap());
        assert_ne!(k1, cache.key("deck ", &[netlist.clone()]).unwrap());
        std::fs::write(&netlist, ".subckt a\nc1 a 0 1f\n.ends\n").unwrap();
        assert_ne!(k1, cache.key("deck", &[netlist.clone()]).unwrap());
        let other = Cache::new(&dir, "models 2".into());
        assert_ne!(
            cache.key("deck", &[netlist.clone()]).unwrap(),
            other.key("deck", &[netlist]).unwrap()
        );
    }

    #[test]
    fn missing_include_fails() {
        let dir = scratch("missing");
        let cache = Cache::new(&dir, String::new());
        assert!(cache.key("deck", &[dir.join("none.spice")]).is_err());
    }

    #[test]
    fn put_then_get_then_remove() {
        let dir = scratch("entry");
        let cache = Cache::new(&dir, String::new());
        let key = cache.key("deck", &[]).unwrap();
        assert!(cache.get(&key).is_none());
        cache.put(&key, "UXTC r1 1\n").unwrap();
        assert_eq!(cache.get(&key).unwrap(), "UXTC r1 1\n");
        cache.remove(&key);
        assert!(cache.get(&key).is_none());
    }
}
