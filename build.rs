use std::path::{Path, PathBuf};

// Sources that shape a per-cell library: the characteriser and the modules that it runs
// through. The stages that only read libraries stay outside, so that a change there
// leaves every committed library valid.
const LIBRARY_SOURCES: [&str; 9] = [
    "src/characterize",
    "src/spice",
    "src/liberty",
    "src/config.rs",
    "src/config",
    "src/digest.rs",
    "src/function.rs",
    "src/kit.rs",
    "src/model.rs",
];

fn sources(path: &Path, files: &mut Vec<PathBuf>) {
    if path.is_file() {
        files.push(path.to_path_buf());
        return;
    }
    let entries = std::fs::read_dir(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    for entry in entries {
        let path = entry.expect("a readable folder entry").path();
        if path.is_dir() {
            sources(&path, files);
        } else if path.extension().is_some_and(|e| e == "rs") {
            files.push(path);
        }
    }
}

fn main() {
    let mut files = Vec::new();
    for source in LIBRARY_SOURCES {
        sources(Path::new(source), &mut files);
    }
    files.sort();
    let mut hasher = blake3::Hasher::new();
    for file in &files {
        let text = std::fs::read(file).unwrap_or_else(|e| panic!("{}: {e}", file.display()));
        hasher.update(file.to_string_lossy().as_bytes());
        hasher.update(&(text.len() as u64).to_le_bytes());
        hasher.update(&text);
    }
    println!("cargo:rerun-if-changed=src");
    println!("cargo:rustc-env=UXTC_SOURCE_DIGEST={}", hasher.finalize().to_hex());
    let names: Vec<String> = files.iter().map(|f| f.to_string_lossy().into_owned()).collect();
    println!("cargo:rustc-env=UXTC_DIGEST_SOURCES={}", names.join(" "));
}
