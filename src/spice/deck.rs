use crate::error::{Error, Result, read_text, write_text};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Template with `{name}` fields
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

        // each field in turn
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

        // every given field used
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

/// A session sources the circuit once and then takes its runs one at a time.
#[derive(Debug, Clone)]
pub struct Circuit {
    pub path: PathBuf,
    pub text: String,
    /// project files that the text includes, whose content goes into every cache key
    pub includes: Vec<PathBuf>,
}

/// Control commands of one analysis
#[derive(Debug, Clone)]
pub struct Run {
    pub tag: String,
    pub text: String,
    /// tagged lines that the run may print with their counts of numbers, of which it prints one
    pub outcomes: Vec<(String, usize)>,
    /// estimated time points, for longest-first order
    pub cost: f64,
}

impl Circuit {
    /// Into `failed/` beside the circuit
    pub fn write_failed(&self, run: &Run, printed: &str) -> Result<PathBuf> {
        let folder = self
            .path
            .parent()
            .map(|p| p.join("failed"))
            .unwrap_or_else(|| PathBuf::from("failed"));

        // deck and what ngspice printed
        let deck = folder.join(format!("{}.sp", run.tag));
        write_text(&deck, &self.standalone(run))?;
        write_text(&deck.with_extension("out"), &format!("{}\n{printed}", self.title()))?;
        Ok(deck)
    }

    /// A comment naming the cell and the point, which heads every file that a run writes.
    pub fn title(&self) -> &str {
        self.text.lines().next().unwrap_or_default()
    }

    /// The circuit with one run in its `.control` block, which ngspice -b runs on its own.
    pub fn standalone(&self, run: &Run) -> String {
        let body = self.text.trim_end();
        let body = body.strip_suffix(".end").unwrap_or(body);
        format!("{body}\n.control\n{}\n.endc\n.end\n", run.text.trim_end())
    }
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
    fn standalone_deck_puts_the_run_before_the_end() {
        let circuit = Circuit {
            path: PathBuf::from("circuit.sp"),
            text: "* cell\nv1 a 0 1\n.end\n".into(),
            includes: Vec::new(),
        };
        let run = Run {
            tag: "r1".into(),
            text: "op\necho \"UXTC r1 1\"\n".into(),
            outcomes: vec![("r1".into(), 1)],
            cost: 1.0,
        };
        assert_eq!(
            circuit.standalone(&run),
            "* cell\nv1 a 0 1\n\n.control\nop\necho \"UXTC r1 1\"\n.endc\n.end\n"
        );
    }

    #[test]
    fn unclosed_field_fails() {
        let t = Template::from_text("t.sp", ".temp {temp\n");
        assert!(t.fill(&fields(&[("temp", "25")])).is_err());
    }
}
