//! Shared ngspice runs of the tests

use std::path::Path;
use std::process::Command;

/// Run a deck with its files in a fresh folder of the test target, return the log
///
/// The folder gets the kit's .spiceinit, and ngspice runs with PDK_ROOT and
/// PDK set, one thread, as every bench of the project does.
pub fn ngspice(name: &str, files: &[(&str, String)]) -> String {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let spiceinit = Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");

    // Write the run folder
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("run folder");
    std::fs::copy(&spiceinit, folder.join(".spiceinit"))
        .unwrap_or_else(|error| panic!("cannot copy {}: {error}", spiceinit.display()));
    for (file, text) in files {
        std::fs::write(folder.join(file), text).unwrap_or_else(|error| panic!("cannot write {file}: {error}"));
    }

    // Run ngspice on the deck, the last file
    let deck = files.last().expect("a deck").0;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(&folder)
        .env("PDK_ROOT", &pdk_root)
        .env("PDK", "ihp-sg13g2")
        .output()
        .expect("ngspice runs");
    let log = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "ngspice failed:\n{log}");
    log
}

/// Value of one printed figure such as `name = 1.5e-9`
pub fn figure(log: &str, name: &str) -> f64 {
    let prefix = format!("{name} = ");
    let line = log
        .lines()
        .find(|line| line.starts_with(&prefix))
        .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{log}"));
    line[prefix.len()..]
        .trim()
        .parse()
        .unwrap_or_else(|_| panic!("cannot read `{line}`"))
}
