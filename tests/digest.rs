use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let path = entry.unwrap().path();
        let target = to.join(path.file_name().unwrap());
        if path.is_dir() {
            copy_tree(&path, &target);
        } else {
            std::fs::copy(&path, &target).unwrap();
        }
    }
}

/// A copy of what builds uxtc and what check-inputs reads: sources, decks, configuration,
/// netlists and the committed per-cell files.
fn copy_project(name: &str) -> PathBuf {
    let copy = Path::new(env!("CARGO_TARGET_TMPDIR")).join("digest").join(name);
    let _ = std::fs::remove_dir_all(&copy);
    for folder in ["src", "decks", "config", "liberty"] {
        copy_tree(&root().join(folder), &copy.join(folder));
    }
    std::fs::create_dir_all(copy.join("tests/cases")).unwrap();
    for entry in std::fs::read_dir(root().join("tests/cases")).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|e| e == "spice") {
            std::fs::copy(&path, copy.join("tests/cases").join(path.file_name().unwrap())).unwrap();
        }
    }
    for file in ["Cargo.toml", "Cargo.lock", "build.rs"] {
        std::fs::copy(root().join(file), copy.join(file)).unwrap();
    }
    copy
}

fn append(copy: &Path, file: &str, text: &str) {
    let path = copy.join(file);
    let mut source = std::fs::read_to_string(&path).unwrap();
    source.push_str(text);
    std::fs::write(&path, source).unwrap();
}

/// Builds the copy in a target folder of its own and runs its check-inputs on every
/// committed per-cell file; gives its success and what it printed.
fn check_inputs_of(copy: &Path) -> (bool, String) {
    let target = Path::new(env!("CARGO_TARGET_TMPDIR")).join("digest/target");
    let built = Command::new("cargo")
        .args(["build", "--release", "--locked", "--offline"])
        .env("CARGO_TARGET_DIR", &target)
        .current_dir(copy)
        .output()
        .expect("cargo runs");
    assert!(
        built.status.success(),
        "the copy does not build:\n{}",
        String::from_utf8_lossy(&built.stderr)
    );
    let mut files = Vec::new();
    for point in std::fs::read_dir(copy.join("liberty")).unwrap() {
        for file in std::fs::read_dir(point.unwrap().path()).unwrap() {
            let path = file.unwrap().path();
            if path.extension().is_some_and(|e| e == "lib") {
                files.push(path);
            }
        }
    }
    assert!(!files.is_empty());
    let output = Command::new(target.join("release/uxtc"))
        .arg("check-inputs")
        .args(&files)
        .current_dir(copy)
        .output()
        .expect("uxtc runs");
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    (output.status.success(), text)
}

/// A stage that only reads libraries may change without making any committed library
/// stale, while a change to the characteriser makes every one of them stale.
#[test]
fn check_inputs_follows_the_characteriser_and_not_the_later_stages() {
    let later = copy_project("later");
    append(&later, "src/main.rs", "\n// a later stage's change\n");
    append(&later, "src/committed.rs", "\n// a later stage's change\n");
    let (ok, text) = check_inputs_of(&later);
    assert!(ok, "{text}");

    let characteriser = copy_project("characteriser");
    append(
        &characteriser,
        "src/characterize/growth.rs",
        "\n// a change to the characteriser\n",
    );
    let (ok, text) = check_inputs_of(&characteriser);
    assert!(!ok, "{text}");
    assert!(text.contains("make liberty"), "{text}");
    assert!(text.contains("sky130_fd_sc_hd__inv_1.json"), "{text}");
}
