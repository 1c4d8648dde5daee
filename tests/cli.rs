//! Command line tests

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::time::{SystemTime, UNIX_EPOCH};

/// Path of a file in the crate
fn crate_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// Make an empty folder under the system's temporary folder
fn fresh_folder(name: &str) -> PathBuf {
    let nanos = SystemTime::now()
        .duration_since(UNIX_EPOCH)
        .expect("clock after 1970")
        .as_nanos();
    let folder = std::env::temp_dir().join(format!(
        "dubiq-cli-{name}-{}-{nanos}",
        std::process::id()
    ));
    std::fs::create_dir_all(&folder).expect("temporary folder is made");
    folder
}

/// Run dubiq on a design in a folder
fn dubiq(folder: &Path, command: &str, design: &Path, out: &Path) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_dubiq"))
        .current_dir(folder)
        .arg(command)
        .arg(design)
        .arg("--out")
        .arg(out)
        .output()
        .expect("dubiq runs");
    for line in String::from_utf8_lossy(&output.stdout).lines() {
        println!("  {line}");
    }
    for line in String::from_utf8_lossy(&output.stderr).lines() {
        println!("  {line}");
    }
    output
}

#[test]
fn tile_runs_outside_repository() {
    println!("check: dubiq tile from a folder outside the repository finds the rules above the design");
    let work = fresh_folder("tile-work");
    let out = fresh_folder("tile-out");
    let output = dubiq(&work, "tile", &crate_path("designs/demonstrator.toml"), &out);
    assert!(output.status.success(), "dubiq tile failed");

    println!("check: {} is written", out.join("pcma/pcma.gds").display());
    assert!(out.join("pcma/pcma.gds").is_file(), "pcma.gds is missing");
    let _ = std::fs::remove_dir_all(&work);
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn missing_rules_are_refused() {
    let folder = fresh_folder("no-rules");
    let design = folder.join("demonstrator.toml");
    std::fs::copy(crate_path("designs/demonstrator.toml"), &design).expect("design is copied");

    // Stop when a rules file lies above the temporary folder, since dubiq would take it
    let above = folder
        .ancestors()
        .map(|parent| parent.join("rules/sg13g2.toml"))
        .find(|rules| rules.is_file());
    assert!(above.is_none(), "{above:?} lies above the temporary folder");

    for command in ["tile", "compile"] {
        println!("check: dubiq {command} on a design with no rules file above it asks for --rules");
        let out = folder.join(format!("build-{command}"));
        let output = dubiq(&folder, command, &design, &out);
        let message = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "dubiq {command} succeeded");
        assert!(message.contains("--rules"), "no --rules in `{message}`");
        assert!(
            message.contains(&design.display().to_string()),
            "the design file is not named in `{message}`"
        );
        assert!(!out.exists(), "{} was written", out.display());
    }
    let _ = std::fs::remove_dir_all(&folder);
}
