use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use sha2::{Digest, Sha256};

pub fn cache_dir() -> PathBuf {
    PathBuf::from("build/cache")
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

pub fn digest(parts: &[&[u8]]) -> String {
    let mut hasher = Sha256::new();
    for part in parts {
        hasher.update((part.len() as u64).to_le_bytes());
        hasher.update(part);
    }
    hex(&hasher.finalize())
}

pub fn get(kind: &str, key: &str) -> Option<String> {
    std::fs::read_to_string(cache_dir().join(kind).join(key)).ok()
}

pub fn put(kind: &str, key: &str, text: &str) -> Result<(), String> {
    let folder = cache_dir().join(kind);
    std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    crate::common::output::write_atomic(&folder.join(key), text)
}

// included files by content
pub fn deck_key(deck: &str, base: &Path, extra: &str) -> Result<String, String> {
    let mut hasher = Sha256::new();
    hasher.update(extra.as_bytes());
    let mut seen = BTreeSet::new();
    hash_text(deck, base, &mut hasher, &mut seen)?;
    Ok(hex(&hasher.finalize()))
}

pub fn included_path(line: &str) -> Option<String> {
    let lower = line.trim_start().to_ascii_lowercase();
    let rest = ["include", "inc", "lib"].iter().find_map(|card| lower.strip_prefix(&format!(".{card} ")).map(|_| card.len() + 2))?;
    let argument = line.trim_start()[rest..].trim();
    let words: Vec<&str> = argument.split_whitespace().collect();
    // A one-word `.lib` opens a section, and only `.lib FILE SECTION` reads a file.
    if lower.starts_with(".lib ") && words.len() < 2 {
        return None;
    }
    let path = words.first()?;
    Some(path.trim_matches(|c| c == '"' || c == '\'').to_string())
}

fn hash_text(text: &str, base: &Path, hasher: &mut Sha256, seen: &mut BTreeSet<PathBuf>) -> Result<(), String> {
    for line in text.lines() {
        match included_path(line) {
            Some(path) => {
                let full = base.join(&path);
                let argument_tail: Vec<&str> = line.split_whitespace().skip(2).collect();
                hasher.update(argument_tail.join(" ").as_bytes());
                hasher.update(b"\n");
                if seen.insert(full.clone()) {
                    let content = std::fs::read_to_string(&full).map_err(|e| format!("{}: {e}", full.display()))?;
                    let parent = full.parent().unwrap_or(Path::new(".")).to_path_buf();
                    hash_text(&content, &parent, hasher, seen)?;
                }
            }
            None => {
                hasher.update(line.as_bytes());
                hasher.update(b"\n");
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn key_follows_content_not_path() {
        let root = std::env::temp_dir().join(format!("oxbow-cache-test-{}", std::process::id()));
        for (folder, content) in [("a", "r1 1 2 5\n"), ("b", "r1 1 2 5\n"), ("c", "r1 1 2 6\n")] {
            std::fs::create_dir_all(root.join(folder)).unwrap();
            std::fs::write(root.join(folder).join("m.spice"), content).unwrap();
        }
        let key = |folder: &str| deck_key(&format!("* t\n.include {}/m.spice\n", root.join(folder).display()), Path::new("."), "").unwrap();
        assert_eq!(key("a"), key("b"));
        assert_ne!(key("a"), key("c"));
        std::fs::remove_dir_all(&root).unwrap();
    }

    // A kit update two includes down, as in the other library's corner files, must change the key.
    #[test]
    fn nested_include_changes_the_key() {
        let root = std::env::temp_dir().join(format!("oxbow-cache-nested-{}", std::process::id()));
        std::fs::create_dir_all(root.join("corners")).unwrap();
        std::fs::write(root.join("corners/tt.spice"), ".include ../models.spice\n").unwrap();
        std::fs::write(root.join("models.spice"), ".model n nmos vth0=0.5\n").unwrap();
        let deck = format!("* t\n.include \"{}\"\n", root.join("corners/tt.spice").display());
        let before = deck_key(&deck, Path::new("."), "").unwrap();
        std::fs::write(root.join("models.spice"), ".model n nmos vth0=0.52\n").unwrap();
        let nested = deck_key(&deck, Path::new("."), "").unwrap();
        assert_ne!(before, nested);
        std::fs::write(root.join("corners/tt.spice"), "* updated\n.include ../models.spice\n").unwrap();
        assert_ne!(deck_key(&deck, Path::new("."), "").unwrap(), nested);
        std::fs::remove_file(root.join("models.spice")).unwrap();
        assert!(deck_key(&deck, Path::new("."), "").unwrap_err().contains("models.spice"));
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn library_section_header_is_not_a_file() {
        assert_eq!(included_path(".lib tt"), None);
        assert_eq!(included_path(".lib /k/models.lib tt").as_deref(), Some("/k/models.lib"));
        assert_eq!(included_path(".include 'cells.spice'").as_deref(), Some("cells.spice"));
    }

    #[test]
    fn missing_include_fails() {
        assert!(deck_key("* t\n.include nokit/absent.spice\n", Path::new("."), "").unwrap_err().contains("absent.spice"));
    }
}
