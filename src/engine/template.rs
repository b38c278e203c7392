// Deck templates

use anyhow::{Result, bail};
use std::collections::{BTreeMap, BTreeSet};

/// Placeholder names found in a template, in order of first use.
pub fn placeholders(template: &str) -> Vec<String> {
    let mut names = Vec::new();
    let mut seen = BTreeSet::new();
    let bytes = template.as_bytes();
    let mut i = 0;
    while i < bytes.len() {
        if bytes[i] == b'{' {
            if let Some((name, end)) = identifier_at(template, i + 1) {
                if seen.insert(name.to_string()) {
                    names.push(name.to_string());
                }
                i = end + 1;
                continue;
            }
        }
        i += 1;
    }
    names
}

// A placeholder is `{name}` with a lower-case identifier; ngspice expressions such as {w*2} are left alone.
fn identifier_at(text: &str, start: usize) -> Option<(&str, usize)> {
    let rest = &text[start..];
    let end = rest.find('}')?;
    let name = &rest[..end];
    let mut chars = name.chars();
    let first = chars.next()?;
    if !(first.is_ascii_lowercase() || first == '_') {
        return None;
    }
    if !chars.all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
        return None;
    }
    Some((name, start + end))
}

/// Fill every placeholder. An unknown or an unused placeholder is an error.
pub fn render(template_name: &str, template: &str, values: &BTreeMap<String, String>) -> Result<String> {
    let used = placeholders(template);
    let used_set: BTreeSet<&str> = used.iter().map(String::as_str).collect();

    // Check both directions before writing anything
    let unknown: Vec<&str> = used.iter().map(String::as_str).filter(|n| !values.contains_key(*n)).collect();
    if !unknown.is_empty() {
        bail!("deck template {template_name}: no value for placeholder {{{}}}", unknown.join("}, {"));
    }
    let unused: Vec<&str> = values.keys().map(String::as_str).filter(|n| !used_set.contains(n)).collect();
    if !unused.is_empty() {
        bail!("deck template {template_name}: value given for {{{}}}, which the template does not use", unused.join("}, {"));
    }
    if !template.lines().next().is_some_and(|line| !line.trim().is_empty() && !line.starts_with('.')) {
        bail!("deck template {template_name}: the first line must be a title");
    }

    let mut out = String::with_capacity(template.len() * 2);
    let mut i = 0;
    while i < template.len() {
        if template.as_bytes()[i] == b'{' {
            if let Some((name, end)) = identifier_at(template, i + 1) {
                out.push_str(&values[name]);
                i = end + 1;
                continue;
            }
        }
        let ch = template[i..].chars().next().unwrap();
        out.push(ch);
        i += ch.len_utf8();
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, &str)]) -> BTreeMap<String, String> {
        pairs.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect()
    }

    #[test]
    fn fills_placeholders_and_keeps_expressions() {
        let text = "title\nr1 a 0 {res}\nx1 a 0 cell w={w*2}\n.temp {temp}\n";
        let out = render("t", text, &values(&[("res", "1k"), ("temp", "25")])).unwrap();
        assert_eq!(out, "title\nr1 a 0 1k\nx1 a 0 cell w={w*2}\n.temp 25\n");
    }

    #[test]
    fn unknown_placeholder_fails() {
        let err = render("t", "title\nr1 a 0 {res}\n", &values(&[])).unwrap_err();
        assert!(err.to_string().contains("{res}"), "{err}");
    }

    #[test]
    fn unused_placeholder_fails() {
        let err = render("t", "title\nr1 a 0 1k\n", &values(&[("res", "1k")])).unwrap_err();
        assert!(err.to_string().contains("does not use"), "{err}");
    }

    #[test]
    fn missing_title_fails() {
        assert!(render("t", ".temp {temp}\n", &values(&[("temp", "25")])).is_err());
    }
}
