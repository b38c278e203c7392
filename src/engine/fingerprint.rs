// Model library fingerprint

use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

/// How a deck loads its device models.
#[derive(Clone, Debug)]
pub enum Models {
    /// `.lib FILE SECTION`
    Library { file: PathBuf, section: String },
    /// `.include FILE`, such as a sign-off header
    Include { file: PathBuf },
    /// The text of a sign-off header, written into the deck itself so that benches whose headers hold
    /// the same text under different paths share cache entries. `base` resolves relative includes.
    Inline { text: String, base: PathBuf },
}

impl Models {
    /// The deck lines that load the models.
    pub fn deck_lines(&self) -> String {
        match self {
            Models::Library { file, section } => format!(".lib \"{}\" {section}", file.display()),
            Models::Include { file } => format!(".include \"{}\"", file.display()),
            Models::Inline { text, .. } => text.trim_end().to_string(),
        }
    }

    /// A sign-off header's text, to go into the deck.
    pub fn inline(header: &Path) -> Result<Models> {
        let text = std::fs::read_to_string(header).with_context(|| format!("header {} can't be read", header.display()))?;
        let base = std::path::absolute(header)?.parent().unwrap_or(Path::new("/")).to_path_buf();
        Ok(Models::Inline { text, base })
    }

    /// Every file that the deck reads through these lines, in the order it reads them.
    pub fn files(&self) -> Result<Vec<PathBuf>> {
        let mut files = Vec::new();
        match self {
            Models::Library { file, section } => collect(file, Some(section), &mut files, 0)?,
            Models::Include { file } => collect(file, None, &mut files, 0)?,
            Models::Inline { text, base } => scan(text, base, None, &mut files, 0, &base.join("(inline header)"))?,
        }
        Ok(files)
    }

    /// SHA-256 over the text of every model file, so that a changed model changes the cache key.
    pub fn fingerprint(&self) -> Result<String> {
        let mut outer = Sha256::new();
        for file in self.files()? {
            let text = std::fs::read(&file).with_context(|| format!("model file {} can't be read", file.display()))?;
            let inner = hex(&Sha256::digest(&text));
            outer.update(format!("{inner}  {}\n", file.display()).as_bytes());
        }
        Ok(hex(&outer.finalize()))
    }
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

fn unquote(word: &str) -> &str {
    word.trim_matches(|c| c == '"' || c == '\'')
}

fn collect(file: &Path, section: Option<&str>, files: &mut Vec<PathBuf>, depth: usize) -> Result<()> {
    if depth > 16 {
        bail!("model files nest deeper than 16 levels at {}", file.display());
    }
    let text = std::fs::read_to_string(file).with_context(|| format!("model file {} is missing or unreadable", file.display()))?;
    if !files.iter().any(|f| f == file) {
        files.push(file.to_path_buf());
    }
    scan(&text, file.parent().unwrap_or(Path::new(".")), section, files, depth, file)
}

// Follow the includes and library calls of one file's text
fn scan(text: &str, dir: &Path, section: Option<&str>, files: &mut Vec<PathBuf>, depth: usize, file: &Path) -> Result<()> {
    let mut in_section = section.is_none();
    let mut found = section.is_none();
    let mut skipping_definition = false;
    for raw in text.lines() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let card = words[0].to_ascii_lowercase();

        // Track .lib sections: the wanted one, or definitions to pass over
        if card == ".lib" && words.len() == 2 {
            if let Some(wanted) = section {
                if words[1].eq_ignore_ascii_case(wanted) {
                    in_section = true;
                    found = true;
                }
            } else {
                skipping_definition = true;
            }
            continue;
        }
        if card == ".endl" {
            if section.is_some() && in_section {
                break;
            }
            skipping_definition = false;
            continue;
        }
        if !in_section || skipping_definition {
            continue;
        }

        // Follow includes and library calls
        if (card == ".include" || card == ".inc") && words.len() >= 2 {
            collect(&dir.join(unquote(words[1])), None, files, depth + 1)?;
        } else if card == ".lib" && words.len() >= 3 {
            collect(&dir.join(unquote(words[1])), Some(words[2]), files, depth + 1)?;
        }
    }
    if !found {
        bail!("model file {} has no section {}", file.display(), section.unwrap_or(""));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("helva-fingerprint-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(dir.join("sub")).unwrap();
        dir
    }

    #[test]
    fn follows_the_section_and_its_includes() {
        let dir = scratch("section");
        std::fs::write(dir.join("top.lib"), ".lib tt\n.include sub/a.spice\n.endl tt\n.lib ss\n.include sub/b.spice\n.endl ss\n").unwrap();
        std::fs::write(dir.join("sub/a.spice"), "* a\n.model a nmos\n").unwrap();
        std::fs::write(dir.join("sub/b.spice"), "* b\n").unwrap();
        let models = Models::Library { file: dir.join("top.lib"), section: "tt".into() };
        let files = models.files().unwrap();
        assert_eq!(files.len(), 2);
        assert!(files[1].ends_with("sub/a.spice"));

        // A change in an included model changes the fingerprint; one outside the section does not
        let before = models.fingerprint().unwrap();
        std::fs::write(dir.join("sub/b.spice"), "* b changed\n").unwrap();
        assert_eq!(before, models.fingerprint().unwrap());
        std::fs::write(dir.join("sub/a.spice"), "* a\n.model a nmos vth0=0.5\n").unwrap();
        assert_ne!(before, models.fingerprint().unwrap());
    }

    #[test]
    fn inline_headers_of_equal_text_agree() {
        let dir = scratch("inline");
        std::fs::write(dir.join("sub/a.spice"), "* a\n").unwrap();
        let text = format!("* tt\n.include {}\n.temp 25\n", dir.join("sub/a.spice").display());
        std::fs::create_dir_all(dir.join("one")).unwrap();
        std::fs::create_dir_all(dir.join("two")).unwrap();
        std::fs::write(dir.join("one/header.spice"), &text).unwrap();
        std::fs::write(dir.join("two/header.spice"), &text).unwrap();
        let one = Models::inline(&dir.join("one/header.spice")).unwrap();
        let two = Models::inline(&dir.join("two/header.spice")).unwrap();
        assert_eq!(one.deck_lines(), two.deck_lines());
        assert_eq!(one.fingerprint().unwrap(), two.fingerprint().unwrap());
        assert_eq!(one.files().unwrap(), vec![dir.join("sub/a.spice")]);

        // A missing header or include fails
        assert!(Models::inline(&dir.join("three/header.spice")).is_err());
        std::fs::write(dir.join("one/header.spice"), ".include gone.spice\n").unwrap();
        assert!(Models::inline(&dir.join("one/header.spice")).unwrap().fingerprint().is_err());
    }

    #[test]
    fn missing_file_or_section_fails() {
        let dir = scratch("missing");
        std::fs::write(dir.join("top.lib"), ".lib tt\n.include sub/gone.spice\n.endl tt\n").unwrap();
        let gone = Models::Library { file: dir.join("top.lib"), section: "tt".into() };
        assert!(gone.fingerprint().is_err());
        let no_section = Models::Library { file: dir.join("top.lib"), section: "ff".into() };
        assert!(no_section.files().is_err());
        let no_file = Models::Include { file: dir.join("nothing.spice") };
        assert!(no_file.files().is_err());
    }
}
