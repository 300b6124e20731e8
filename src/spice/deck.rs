use crate::error::{Error, Result, read_text};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// A deck template from `decks/`, with `{name}` fields.
#[derive(Debug, Clone)]
pub struct Template {
    pub path: PathBuf,
    pub text: String,
}

impl Template {
    pub fn load(decks: &Path, name: &str) -> Result<Template> {
        let path = decks.join(name);
        let text = read_text(&path)?;
        Ok(Template { path, text })
    }

    pub fn from_text(name: &str, text: &str) -> Template {
        Template {
            path: PathBuf::from(name),
            text: text.to_string(),
        }
    }

    /// Every field must be given and every given field must be used, so that a
    /// renamed field in a template can never leave a stale or empty value.
    pub fn fill(&self, fields: &BTreeMap<&str, String>) -> Result<String> {
        let mut out = String::with_capacity(self.text.len() + 256);
        let mut used = std::collections::BTreeSet::new();
        let mut rest = self.text.as_str();
        while let Some(open) = rest.find('{') {
            out.push_str(&rest[..open]);
            let after = &rest[open + 1..];
            let close = after.find('}').ok_or_else(|| Error::Parse {
                path: self.path.clone(),
                message: "unclosed field".into(),
            })?;
            let name = &after[..close];
            let value = fields.get(name).ok_or_else(|| Error::Parse {
                path: self.path.clone(),
                message: format!("no value for field {{{name}}}"),
            })?;
            used.insert(name.to_string());
            out.push_str(value);
            rest = &after[close + 1..];
        }
        out.push_str(rest);
        for name in fields.keys() {
            if !used.contains(*name) {
                return Err(Error::Parse {
                    path: self.path.clone(),
                    message: format!("field {{{name}}} is not in the template"),
                });
            }
        }
        Ok(out)
    }
}

/// A deck ready to run: its text, the project files it includes and the tags it must print.
#[derive(Debug, Clone)]
pub struct Deck {
    pub path: PathBuf,
    pub text: String,
    pub includes: Vec<PathBuf>,
    /// tag and the number of values printed after it
    pub tags: Vec<(String, usize)>,
    /// transients or operating points in the deck
    pub analyses: usize,
}

/// SPICE number in engineering form, exact enough for a cache key to be stable.
pub fn number(value: f64) -> String {
    format!("{value:.6e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fields(pairs: &[(&'static str, &str)]) -> BTreeMap<&'static str, String> {
        pairs.iter().map(|(k, v)| (*k, v.to_string())).collect()
    }

    #[test]
    fn fills_every_field() {
        let t = Template::from_text("t.sp", ".temp {temp}\nv1 a 0 {vdd}\n");
        let text = t.fill(&fields(&[("temp", "-40"), ("vdd", "1.8")])).unwrap();
        assert_eq!(text, ".temp -40\nv1 a 0 1.8\n");
    }

    #[test]
    fn missing_field_fails() {
        let t = Template::from_text("t.sp", ".temp {temp}\n");
        let err = t.fill(&fields(&[])).unwrap_err().to_string();
        assert!(err.contains("{temp}"), "{err}");
    }

    #[test]
    fn unused_field_fails() {
        let t = Template::from_text("t.sp", ".temp 25\n");
        assert!(t.fill(&fields(&[("temp", "25")])).is_err());
    }

    #[test]
    fn unclosed_field_fails() {
        let t = Template::from_text("t.sp", ".temp {temp\n");
        assert!(t.fill(&fields(&[("temp", "25")])).is_err());
    }
}
