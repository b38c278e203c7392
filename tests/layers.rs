// Layers of the library

use std::path::{Path, PathBuf};

/// Top modules of the library, each with its layer: a module may name its own layer and those below.
const LAYERS: [(&str, usize); 11] = [
    ("engine", 0),
    ("table", 0),
    ("pending", 0),
    ("kit", 1),
    ("threshold", 2),
    ("extract", 2),
    ("acm", 2),
    ("effort", 3),
    ("nldm", 4),
    ("liberty", 5),
    ("paths", 6),
];

fn layer(module: &str) -> Result<usize, String> {
    LAYERS.iter().find(|(name, _)| *name == module).map(|(_, layer)| *layer).ok_or_else(|| format!("module {module} has no layer"))
}

// The top module of a source file under src/
fn module_of(relative: &Path) -> String {
    let first = relative.components().next().unwrap().as_os_str().to_string_lossy().to_string();
    first.trim_end_matches(".rs").to_string()
}

/// Every place where a file names a module of a higher layer, as "file: crate::module".
fn violations(files: &[(String, String)]) -> Result<Vec<String>, String> {
    let mut found = Vec::new();
    for (module, text) in files {
        let own = layer(module)?;
        for (at, _) in text.match_indices("crate::") {
            let name: String = text[at + "crate::".len()..].chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '_').collect();
            if layer(&name)? > own {
                found.push(format!("{module}: crate::{name}"));
            }
        }
    }
    Ok(found)
}

fn sources(folder: &Path, root: &Path, files: &mut Vec<(String, String)>) {
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            sources(&path, root, files);
        } else if path.extension().is_some_and(|e| e == "rs") {
            let relative = path.strip_prefix(root).unwrap();
            if !["lib.rs", "main.rs"].contains(&relative.to_str().unwrap()) {
                files.push((module_of(relative), std::fs::read_to_string(&path).unwrap()));
            }
        }
    }
}

#[test]
fn each_stage_names_only_the_layers_below_it() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("src");
    let mut files = Vec::new();
    sources(&root, &root, &mut files);
    println!("read {} source files under src/", files.len());
    assert!(files.len() > 30);
    assert_eq!(violations(&files).unwrap(), Vec::<String>::new());
}

#[test]
fn a_name_one_layer_up_or_an_unknown_module_fails() {
    let file = |module: &str, text: &str| vec![(module.to_string(), text.to_string())];

    // The same layer and the layer below pass, the next layer up fails
    assert!(violations(&file("acm", "use crate::threshold::levels;\nuse crate::kit::Kit;")).unwrap().is_empty());
    assert_eq!(violations(&file("kit", "pub pg_pins: Vec<crate::liberty::write::PgPin>,")).unwrap(), ["kit: crate::liberty"]);
    assert_eq!(violations(&file("nldm", "use crate::effort::chain::Netlist;\nuse crate::liberty::Thresholds;")).unwrap(), ["nldm: crate::liberty"]);
    assert_eq!(violations(&file("effort", "use crate::nldm::grid;")).unwrap(), ["effort: crate::nldm"]);

    // A module that the table lacks, as the file's own or as the one named
    assert!(violations(&file("report", "")).unwrap_err().contains("report has no layer"));
    assert_eq!(violations(&file("liberty", "use crate::paths::case::Case;")).unwrap(), ["liberty: crate::paths"]);
    assert!(violations(&file("kit", "use crate::report::x;")).unwrap_err().contains("report has no layer"));
    assert_eq!(module_of(Path::new("nldm/grid.rs")), "nldm");
    assert_eq!(module_of(Path::new("pending.rs")), "pending");
}
