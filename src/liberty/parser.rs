use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::char;
use nom::combinator::opt;
use nom::error::{ErrorKind, ParseError};
use nom::{IResult, Parser};

use crate::error::{Error, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Simple(String),
    Complex(Vec<String>),
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attributes: Vec<(String, Value)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn new(kind: &str, args: &[&str]) -> Group {
        Group {
            kind: kind.to_string(),
            args: args.iter().map(|a| a.to_string()).collect(),
            attributes: Vec::new(),
            groups: Vec::new(),
        }
    }

    pub fn name(&self) -> Option<&str> {
        self.args.first().map(String::as_str)
    }

    pub fn attribute(&self, name: &str) -> Option<&Value> {
        self.attributes
            .iter()
            .find(|(key, _)| key == name)
            .map(|(_, value)| value)
    }

    pub fn simple(&self, name: &str) -> Option<&str> {
        match self.attribute(name) {
            Some(Value::Simple(text)) => Some(text),
            _ => None,
        }
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        match self.attribute(name) {
            Some(Value::Complex(args)) => Some(args),
            _ => None,
        }
    }

    pub fn number(&self, name: &str) -> std::result::Result<f64, String> {
        let text = self
            .simple(name)
            .ok_or_else(|| format!("{} has no `{}`", self.label(), name))?;
        let value: f64 = text
            .parse()
            .map_err(|_| format!("{}: `{}` is not a number: {:?}", self.label(), name, text))?;
        if !value.is_finite() {
            return Err(format!("{}: `{}` is not finite: {:?}", self.label(), name, text));
        }
        Ok(value)
    }

    pub fn groups_of<'a, 'k>(&'a self, kind: &'k str) -> impl Iterator<Item = &'a Group> + use<'a, 'k> {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    pub fn find(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.groups_of(kind).find(|g| g.name() == Some(arg))
    }

    pub fn label(&self) -> String {
        format!("{} ({})", self.kind, self.args.join(", "))
    }

    pub fn push_simple(&mut self, name: &str, value: impl Into<String>) {
        self.attributes.push((name.to_string(), Value::Simple(value.into())));
    }

    pub fn push_complex<S: Into<String>>(&mut self, name: &str, args: impl IntoIterator<Item = S>) {
        let args = args.into_iter().map(Into::into).collect();
        self.attributes.push((name.to_string(), Value::Complex(args)));
    }
}

pub fn read_file(path: &Path) -> Result<Group> {
    let text = crate::error::read_text(path)?;
    parse(&text).map_err(|message| Error::Parse {
        path: path.to_path_buf(),
        message,
    })
}

pub fn parse(text: &str) -> std::result::Result<Group, String> {
    let text = text.strip_prefix('\u{feff}').unwrap_or(text);
    match document(text) {
        Ok((_, group)) => Ok(group),
        Err(nom::Err::Error(e)) | Err(nom::Err::Failure(e)) => {
            Err(format!("line {}: {}", line_of(text, e.at), e.message))
        }
        Err(nom::Err::Incomplete(_)) => Err("unexpected end of text".to_string()),
    }
}

fn line_of(text: &str, at: &str) -> usize {
    let offset = text.len().saturating_sub(at.len());
    text.as_bytes()[..offset].iter().filter(|&&b| b == b'\n').count() + 1
}

#[derive(Debug)]
struct Syntax<'a> {
    at: &'a str,
    message: String,
}

impl<'a> ParseError<&'a str> for Syntax<'a> {
    fn from_error_kind(input: &'a str, kind: ErrorKind) -> Self {
        Syntax {
            at: input,
            message: format!("syntax error ({})", kind.description()),
        }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, Syntax<'a>>;

fn fail<'a, T>(at: &'a str, message: impl Into<String>) -> Parsed<'a, T> {
    Err(nom::Err::Failure(Syntax {
        at,
        message: message.into(),
    }))
}

enum Item {
    Attribute(String, Value),
    Group(Group),
}

// Simple attributes that Liberty defines as numbers, among those that our libraries carry
const NUMERIC: [&str; 24] = [
    "area",
    "capacitance",
    "rise_capacitance",
    "fall_capacitance",
    "max_capacitance",
    "cell_leakage_power",
    "value",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
    "voltage",
    "process",
    "temperature",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
    "max_transition",
];

// Numeric list attributes
const NUMERIC_LISTS: [&str; 3] = ["index_1", "index_2", "values"];

fn is_number(word: &str) -> bool {
    word.parse::<f64>().is_ok_and(f64::is_finite)
}

fn not_numeric<'a>(name: &str, value: &'a Value) -> Option<&'a str> {
    match value {
        Value::Simple(text) if NUMERIC.contains(&name) => (!is_number(text)).then_some(text.as_str()),
        Value::Complex(args) if NUMERIC_LISTS.contains(&name) => args
            .iter()
            .flat_map(|arg| arg.split([',', ' ', '\t', '\n', '\r']))
            .find(|word| !word.is_empty() && !is_number(word)),
        _ => None,
    }
}

fn document(input: &str) -> Parsed<'_, Group> {
    let (rest, _) = blank(input)?;
    if rest.is_empty() {
        return fail(rest, "no library group");
    }
    let (rest, item) = statement(rest)?;
    let Item::Group(group) = item else {
        return fail(input, "the text does not start with a group");
    };
    let (rest, _) = blank(rest)?;
    if !rest.is_empty() {
        return fail(rest, format!("text after the end of {}", group.label()));
    }
    Ok((rest, group))
}

// Whitespace, comments and line continuations
fn blank(mut input: &str) -> Parsed<'_, ()> {
    loop {
        let (rest, _) = take_while(|c: char| c.is_ascii_whitespace()).parse(input)?;
        if let Ok((body, _)) = tag::<_, _, Syntax>("/*").parse(rest) {
            match take_until::<_, _, Syntax>("*/").parse(body) {
                Ok((end, _)) => input = &end[2..],
                Err(_) => return fail(rest, "comment is not closed"),
            }
        } else if let Some(after) = rest.strip_prefix('\\') {
            let after = after.trim_start_matches([' ', '\t', '\r']);
            match after.strip_prefix('\n') {
                Some(next) => input = next,
                None => return fail(rest, "backslash is not at the end of a line"),
            }
        } else {
            return Ok((rest, ()));
        }
    }
}

fn identifier(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_').parse(input)
}

fn quoted(input: &str) -> Parsed<'_, String> {
    let (body, _) = char('"').parse(input)?;
    let bytes = body.as_bytes();
    let mut end = 0;
    let mut escaped = false;
    while end < bytes.len() && bytes[end] != b'"' {
        if bytes[end] == b'\\' {
            escaped = true;
            end += 1;
        }
        end += 1;
    }
    if end >= bytes.len() {
        return fail(input, "string is not closed");
    }
    let raw = &body[..end];
    let text = if escaped { unescape(raw) } else { raw.to_string() };
    Ok((&body[end + 1..], text))
}

// A backslash before a line end continues the string, and one before any
// other character keeps that character.
fn unescape(raw: &str) -> String {
    let mut text = String::with_capacity(raw.len());
    let mut chars = raw.chars().peekable();
    while let Some(c) = chars.next() {
        if c != '\\' {
            text.push(c);
            continue;
        }
        let mut skipped = String::new();
        while let Some(&next) = chars.peek() {
            if next == ' ' || next == '\t' || next == '\r' {
                skipped.push(next);
                chars.next();
            } else {
                break;
            }
        }
        match chars.peek() {
            Some('\n') => {
                chars.next();
            }
            Some(&next) if skipped.is_empty() => {
                chars.next();
                text.push(next);
            }
            _ => {
                text.push('\\');
                text.push_str(&skipped);
            }
        }
    }
    text
}

fn bare_value(input: &str) -> Parsed<'_, String> {
    let (rest, raw) = take_while1(|c: char| !matches!(c, ';' | '\n' | '}' | '"')).parse(input)?;
    let (raw, rest) = match raw.find("/*") {
        Some(cut) => (&raw[..cut], &input[cut..]),
        None => (raw, rest),
    };
    let value = raw.trim();
    if value.is_empty() {
        return fail(input, "attribute has no value");
    }
    Ok((rest, value.to_string()))
}

fn bare_argument(input: &str) -> Parsed<'_, String> {
    let (rest, raw) =
        take_while1(|c: char| !matches!(c, ',' | ')' | '(' | '"' | '\n' | '\\' | '{' | '}' | ';')).parse(input)?;
    let value = raw.trim();
    if value.is_empty() {
        return fail(input, "empty argument");
    }
    Ok((rest, value.to_string()))
}

fn arguments(input: &str) -> Parsed<'_, Vec<String>> {
    let (mut rest, _) = blank(input)?;
    let mut args = Vec::new();
    if let Ok((after, _)) = char::<_, Syntax>(')').parse(rest) {
        return Ok((after, args));
    }
    loop {
        let (after, arg) = match alt((quoted, bare_argument)).parse(rest) {
            Ok(found) => found,
            Err(nom::Err::Error(_)) => return fail(rest, "expected an argument"),
            Err(other) => return Err(other),
        };
        args.push(arg);
        let (after, _) = blank(after)?;
        if let Some(next) = after.strip_prefix(',') {
            (rest, _) = blank(next)?;
        } else if let Some(next) = after.strip_prefix(')') {
            return Ok((next, args));
        } else {
            return fail(after, "expected ',' or ')' in the argument list");
        }
    }
}

fn statement(input: &str) -> Parsed<'_, Item> {
    let (rest, name) = match identifier(input) {
        Ok(found) => found,
        Err(_) => return fail(input, "expected an attribute or group name"),
    };
    let (rest, _) = blank(rest)?;

    // Simple attribute
    if let Some(after) = rest.strip_prefix(':') {
        let (after, _) = blank(after)?;
        let (after, value) = match alt((quoted, bare_value)).parse(after) {
            Ok(found) => found,
            Err(nom::Err::Error(_)) => {
                return fail(after, format!("attribute `{name}` has no value"));
            }
            Err(other) => return Err(other),
        };
        let value = Value::Simple(value);
        if let Some(word) = not_numeric(name, &value) {
            return fail(rest, format!("attribute `{name}` is not a number: {word:?}"));
        }
        let (after, _) = blank(after)?;
        let (after, _) = opt(char(';')).parse(after)?;
        return Ok((after, Item::Attribute(name.to_string(), value)));
    }

    // Complex attribute or group
    if let Some(after) = rest.strip_prefix('(') {
        let (after, args) = arguments(after)?;
        let (after, _) = blank(after)?;
        if let Some(body) = after.strip_prefix('{') {
            let (after, (attributes, groups)) = group_body(body, input, name)?;
            let group = Group {
                kind: name.to_string(),
                args,
                attributes,
                groups,
            };
            return Ok((after, Item::Group(group)));
        }
        let value = Value::Complex(args);
        if let Some(word) = not_numeric(name, &value) {
            return fail(
                rest,
                format!("attribute `{name}` holds {word:?}, which is not a number"),
            );
        }
        let (after, _) = opt(char(';')).parse(after)?;
        return Ok((after, Item::Attribute(name.to_string(), value)));
    }

    fail(rest, format!("expected ':' or '(' after `{name}`"))
}

type Body = (Vec<(String, Value)>, Vec<Group>);

fn group_body<'a>(mut input: &'a str, opened: &'a str, kind: &str) -> Parsed<'a, Body> {
    let mut attributes = Vec::new();
    let mut groups = Vec::new();
    loop {
        let (rest, _) = blank(input)?;
        if let Some(after) = rest.strip_prefix('}') {
            let (after, _) = blank(after)?;
            let (after, _) = opt(char(';')).parse(after)?;
            return Ok((after, (attributes, groups)));
        }
        if rest.is_empty() {
            return fail(opened, format!("group `{kind}` is not closed"));
        }
        let (rest, item) = statement(rest)?;
        match item {
            Item::Attribute(name, value) => attributes.push((name, value)),
            Item::Group(group) => groups.push(group),
        }
        input = rest;
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    #[test]
    fn reads_attributes_groups_and_comments() {
        let text = r#"
/* header comment */
library (demo) {
  define(def_sim_opt, library, string);
  technology("cmos");
  delay_model : table_lookup;
  time_unit : "1ns" ; /* trailing */
  capacitive_load_unit(1.0, "pf");
  nom_voltage : 1.8000000000;
  cell ("inv") {
    area : 3.7536
    pin (A) {
      direction : input;
      capacitance : 0.0023 }
    pin (Y) {
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (del_1_7_7) {
          index_1 ("0.01, 0.02");
          index_2 ("0.0005, \
0.0012");
          values ("1, 2", \
                  "3, 4");
        }
      }
    }
  }
}
"#;
        let library = parse(text).unwrap();
        assert_eq!(library.kind, "library");
        assert_eq!(library.args, vec!["demo"]);
        assert_eq!(
            library.complex("define").unwrap(),
            &["def_sim_opt", "library", "string"]
        );
        assert_eq!(library.complex("technology").unwrap(), &["cmos"]);
        assert_eq!(library.simple("delay_model"), Some("table_lookup"));
        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(library.complex("capacitive_load_unit").unwrap(), &["1.0", "pf"]);
        assert_eq!(library.number("nom_voltage").unwrap(), 1.8);

        let cell = library.find("cell", "inv").unwrap();
        assert_eq!(cell.simple("area"), Some("3.7536"));
        assert_eq!(cell.groups_of("pin").count(), 2);
        let a = cell.find("pin", "A").unwrap();
        assert_eq!(a.simple("capacitance"), Some("0.0023"));
        let y = cell.find("pin", "Y").unwrap();
        assert_eq!(y.simple("function"), Some("!A"));
        let timing = y.groups_of("timing").next().unwrap();
        assert!(timing.args.is_empty());
        assert_eq!(timing.simple("related_pin"), Some("A"));
        let table = timing.find("cell_rise", "del_1_7_7").unwrap();
        assert_eq!(table.complex("index_2").unwrap(), &["0.0005, 0.0012"]);
        assert_eq!(table.complex("values").unwrap(), &["1, 2", "3, 4"]);
    }

    #[test]
    fn missing_semicolon_before_closing_brace() {
        let library = parse("library (x) { a : 1 }").unwrap();
        assert_eq!(library.simple("a"), Some("1"));
        let library = parse("library (x) { v (1, 2) }").unwrap();
        assert_eq!(library.complex("v").unwrap(), &["1", "2"]);
    }

    #[test]
    fn helpers_on_absent_names() {
        let library = parse("library (x) { a : 1; b (2); }").unwrap();
        assert!(library.attribute("c").is_none());
        assert!(library.simple("b").is_none());
        assert!(library.complex("a").is_none());
        assert!(library.find("cell", "x").is_none());
        assert!(library.number("c").is_err());
    }

    #[test]
    fn number_rejects_text_and_nan() {
        let library = parse("library (x) { a : fast; b : nan; c : -1.5e-3; }").unwrap();
        assert!(library.number("a").is_err());
        assert!(library.number("b").is_err());
        assert_eq!(library.number("c").unwrap(), -1.5e-3);
    }

    #[test]
    fn errors_name_the_line() {
        let cases = [
            ("library (x) {\n  a : 1;\n  b = 2;\n}\n", 3),
            ("library (x) {\n  a : 1;\n  cell (y) {\n", 3),
            ("library (x) {\n  a : \"open;\n}\n", 2),
            ("library (x) {\n  /* open\n}\n", 2),
            ("library (x) {\n  v (1, 2;\n}\n", 2),
            ("library (x) {\n}\n}\n", 3),
            ("library (x) {\n  a : ;\n}\n", 2),
            ("", 1),
        ];
        for (text, line) in cases {
            let message = parse(text).unwrap_err();
            assert!(
                message.starts_with(&format!("line {line}:")),
                "{text:?} gave {message:?}"
            );
        }
    }

    #[test]
    fn a_value_that_is_not_a_number_where_liberty_expects_one_fails_with_its_line() {
        let cases = [
            (
                "library (x) {\n  cell (y) {\n    capacitance : abc0.0025;\n  }\n}\n",
                3,
                "abc0.0025",
            ),
            ("library (x) {\n  nom_voltage : \"1.8V\";\n}\n", 2, "1.8V"),
            (
                "library (x) {\n  t () {\n    index_1 (\"0.01, 0.02\");\n    values (\"1, 2\", \\\n      \"3, inf\");\n  }\n}\n",
                4,
                "inf",
            ),
            ("library (x) {\n  area : NaN;\n}\n", 2, "NaN"),
        ];
        for (text, line, word) in cases {
            let message = parse(text).unwrap_err();
            assert!(
                message.starts_with(&format!("line {line}:")),
                "{text:?} gave {message:?}"
            );
            assert!(message.contains(word), "{text:?} gave {message:?}");
        }
        let library = parse("library (x) { capacitance : 0.0025; index_1 (\"1, 2e-3\"); function : \"!A\"; }").unwrap();
        assert_eq!(library.simple("capacitance"), Some("0.0025"));
    }

    #[test]
    fn escaped_quote_and_continuation_inside_string() {
        let library = parse("library (x) { a : \"say \\\"hi\\\"\"; b (\"1, \\\n 2\"); }").unwrap();
        assert_eq!(library.simple("a"), Some("say \"hi\""));
        assert_eq!(library.complex("b").unwrap(), &["1,  2"]);
    }

    #[test]
    fn read_file_names_the_path() {
        let path = case("garbled.lib");
        let message = read_file(&path).unwrap_err().to_string();
        assert!(message.contains("garbled.lib"), "{message}");
        assert!(message.contains("line 9:"), "{message}");

        let missing = case("absent/nokit.lib");
        let message = read_file(&missing).unwrap_err().to_string();
        assert!(message.contains("nokit.lib"), "{message}");
    }

    #[test]
    fn reads_the_shipped_library() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
        let path = PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let library = read_file(&path).unwrap();
        assert_eq!(library.name(), Some("sky130_fd_sc_hd__tt_025C_1v80"));
        assert!(library.groups_of("cell").count() > 400);
        let cell = library.find("cell", "sky130_fd_sc_hd__a21oi_1").unwrap();
        assert_eq!(cell.number("area").unwrap(), 5.0048);
        assert_eq!(cell.groups_of("leakage_power").count(), 8);
        assert_eq!(library.simple("slew_upper_threshold_pct_rise"), Some("80.00000000"));
    }
}
