// Cell sizes from the kit's LEF

use anyhow::{Context, Result, bail};
use std::path::Path;

/// Width and height of a macro in um, from its SIZE statement.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Size {
    pub width: f64,
    pub height: f64,
}

impl Size {
    /// Area in um², as Liberty's `area` gives it.
    pub fn area(&self) -> f64 {
        self.width * self.height
    }
}

/// Read the SIZE of one macro from a LEF file.
pub fn read_size(path: &Path, name: &str) -> Result<Size> {
    let text = std::fs::read_to_string(path).with_context(|| format!("LEF file {} can't be read", path.display()))?;
    size(&text, &path.display().to_string(), name)
}

/// The SIZE of macro `name` in LEF text. The macro must be there once, and hold exactly one SIZE of
/// two positive numbers before its END.
pub fn size(text: &str, source: &str, name: &str) -> Result<Size> {
    let mut found: Option<(usize, Option<Size>)> = None;
    let mut inside = false;
    for (index, line) in text.lines().enumerate() {
        let at = index + 1;
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", macro_name] if *macro_name == name => {
                if found.is_some() {
                    bail!("{source} line {at}: macro {name} is defined twice");
                }
                found = Some((at, None));
                inside = true;
            }
            ["MACRO", other] if inside => bail!("{source} line {at}: macro {name} has no END {name} before MACRO {other}"),
            ["END", end_name] if inside && *end_name == name => inside = false,
            ["SIZE", ..] if inside => {
                let Some((_, slot)) = found.as_mut() else { unreachable!() };
                if slot.is_some() {
                    bail!("{source} line {at}: macro {name} gives SIZE twice");
                }
                let [_, width, "BY", height, ";"] = words.as_slice() else {
                    bail!("{source} line {at}: SIZE of macro {name} is garbled: {:?}", line.trim());
                };
                let number = |word: &str| match word.parse::<f64>() {
                    Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
                    _ => bail!("{source} line {at}: SIZE of macro {name} holds {word:?}, not a positive number"),
                };
                *slot = Some(Size { width: number(width)?, height: number(height)? });
            }
            _ => {}
        }
    }
    match found {
        None => bail!("{source} has no macro {name}"),
        Some((at, _)) if inside => bail!("{source} line {at}: macro {name} has no END {name}"),
        Some((at, None)) => bail!("{source} line {at}: macro {name} has no SIZE, so its area is unknown"),
        Some((_, Some(size))) => Ok(size),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "MACRO cell_a\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\n  PIN A\n  END A\nEND cell_a\nMACRO cell_b\n  SIZE 0.460 BY 2.720 ;\nEND cell_b\n";

    #[test]
    fn size_of_each_macro() {
        let a = size(LEF, "t.lef", "cell_a").unwrap();
        assert_eq!(a, Size { width: 1.38, height: 2.72 });
        assert!((a.area() - 3.7536).abs() < 1e-12);
        assert_eq!(size(LEF, "t.lef", "cell_b").unwrap().width, 0.46);
    }

    #[test]
    fn missing_or_garbled_size_fails() {
        let no_size = LEF.replace("  SIZE 1.380 BY 2.720 ;\n", "");
        let err = size(&no_size, "t.lef", "cell_a").unwrap_err().to_string();
        assert!(err.contains("no SIZE"), "{err}");
        assert!(size(LEF, "t.lef", "cell_c").unwrap_err().to_string().contains("no macro cell_c"));
        for bad in ["SIZE 1.380 2.720 ;", "SIZE x BY 2.720 ;", "SIZE -1 BY 2.720 ;", "SIZE 1.380 BY 2.720"] {
            let text = LEF.replace("SIZE 1.380 BY 2.720 ;", bad);
            assert!(size(&text, "t.lef", "cell_a").is_err(), "{bad}");
        }
        let twice = LEF.replace("  PIN A\n", "  SIZE 1 BY 1 ;\n  PIN A\n");
        assert!(size(&twice, "t.lef", "cell_a").unwrap_err().to_string().contains("twice"));
        assert!(size(&LEF.replace("END cell_a\n", ""), "t.lef", "cell_a").unwrap_err().to_string().contains("no END"));
        // The SIZE of a later macro is not taken for an earlier one without its own
        assert!(size(&no_size, "t.lef", "cell_a").is_err());
    }
}
