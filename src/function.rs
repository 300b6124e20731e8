use crate::model::{Condition, Sense, State};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Constant(bool),
    Variable(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Variable(name) => *values
                .get(name)
                .ok_or_else(|| format!("no value for variable {name}"))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(left, right) => left.eval(values)? & right.eval(values)?,
            Expr::Or(left, right) => left.eval(values)? | right.eval(values)?,
            Expr::Xor(left, right) => left.eval(values)? ^ right.eval(values)?,
        })
    }

    pub fn variables(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Variable(name) => {
                names.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect(names),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect(names);
                right.collect(names);
            }
        }
    }
}

impl fmt::Display for Expr {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Expr::Constant(value) => write!(f, "{}", u8::from(*value)),
            Expr::Variable(name) => write!(f, "{name}"),
            Expr::Not(inner) => match **inner {
                Expr::Constant(_) | Expr::Variable(_) | Expr::Not(_) => write!(f, "!{inner}"),
                _ => write!(f, "!({inner})"),
            },
            Expr::And(left, right) => write!(f, "({left}&{right})"),
            Expr::Or(left, right) => write!(f, "({left}|{right})"),
            Expr::Xor(left, right) => write!(f, "({left}^{right})"),
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

impl fmt::Display for Token {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Token::Name(name) => write!(f, "{name}"),
            Token::Constant(value) => write!(f, "{}", u8::from(*value)),
            Token::Not => write!(f, "'!'"),
            Token::Postfix => write!(f, "\"'\""),
            Token::And => write!(f, "an AND operator"),
            Token::Or => write!(f, "an OR operator"),
            Token::Xor => write!(f, "'^'"),
            Token::Open => write!(f, "'('"),
            Token::Close => write!(f, "')'"),
        }
    }
}

/// Flagged for preceding white space
fn tokenize(text: &str) -> Result<Vec<(Token, bool)>, String> {
    let mut tokens = Vec::new();
    let mut chars = text.char_indices().peekable();
    let mut spaced = false;
    while let Some(&(position, c)) = chars.peek() {
        // white space before a token
        if c.is_whitespace() {
            spaced = true;
            chars.next();
            continue;
        }

        // operators, constants and names
        let token = match c {
            '!' => Token::Not,
            '\'' => Token::Postfix,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            '0' => Token::Constant(false),
            '1' => Token::Constant(true),
            c if c.is_ascii_alphabetic() || c == '_' => {
                let mut name = String::new();
                while let Some(&(_, c)) = chars.peek() {
                    if c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']' {
                        name.push(c);
                        chars.next();
                    } else {
                        break;
                    }
                }
                tokens.push((Token::Name(name), spaced));
                spaced = false;
                continue;
            }
            _ => return Err(format!("unexpected character '{c}' at offset {position}")),
        };

        // a constant glued to a name
        chars.next();
        let glued = chars
            .peek()
            .is_some_and(|&(_, next)| next.is_ascii_alphanumeric() || next == '_');
        if matches!(token, Token::Constant(_)) && glued {
            return Err(format!("malformed name or constant at offset {position}"));
        }
        tokens.push((token, spaced));
        spaced = false;
    }
    Ok(tokens)
}

/// Precedence runs from OR, the loosest, through AND and XOR to inversion. White space
/// between two operands is an AND.
struct Parser {
    tokens: Vec<(Token, bool)>,
    position: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position).map(|(token, _)| token)
    }

    fn spaced(&self) -> bool {
        self.tokens.get(self.position).is_some_and(|(_, spaced)| *spaced)
    }

    fn advance(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.position).map(|(token, _)| token.clone());
        self.position += 1;
        token
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut expr = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.advance();
            expr = Expr::Or(Box::new(expr), Box::new(self.and()?));
        }
        Ok(expr)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut expr = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => {
                    self.advance();
                }
                Some(Token::Name(_) | Token::Constant(_) | Token::Not | Token::Open) if self.spaced() => {}
                _ => break,
            }
            expr = Expr::And(Box::new(expr), Box::new(self.xor()?));
        }
        Ok(expr)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut expr = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.advance();
            expr = Expr::Xor(Box::new(expr), Box::new(self.unary()?));
        }
        Ok(expr)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        if self.peek() == Some(&Token::Not) {
            self.advance();
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut expr = self.primary()?;
        while self.peek() == Some(&Token::Postfix) {
            self.advance();
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }

    fn primary(&mut self) -> Result<Expr, String> {
        match self.advance() {
            Some(Token::Name(name)) => Ok(Expr::Variable(name)),
            Some(Token::Constant(value)) => Ok(Expr::Constant(value)),
            Some(Token::Open) => {
                let expr = self.or()?;
                match self.advance() {
                    Some(Token::Close) => Ok(expr),
                    Some(token) => Err(format!("expected ')' but found {token}")),
                    None => Err("missing ')' at end".to_string()),
                }
            }
            Some(token) => Err(format!("expected an operand but found {token}")),
            None => Err("expression ends where an operand is expected".to_string()),
        }
    }
}

pub fn parse(text: &str) -> Result<Expr, String> {
    let tokens = tokenize(text).map_err(|message| format!("function \"{text}\": {message}"))?;
    let mut parser = Parser { tokens, position: 0 };
    let expr = parser
        .or()
        .map_err(|message| format!("function \"{text}\": {message}"))?;
    if let Some(token) = parser.peek() {
        return Err(format!("function \"{text}\": unexpected {token} after the expression"));
    }
    Ok(expr)
}

/// In binary count order, the first of the other inputs as the most significant bit.
/// Panics on a variable outside `inputs`, which `Config::load` rules out for every
/// configured cell.
pub fn side_states(expr: &Expr, inputs: &[String], related: &str) -> Vec<(State, Sense)> {
    let mut states = Vec::new();
    for state in every_state(&others(inputs, related)) {
        // output at both pin levels
        let mut values = state.clone();
        values.insert(related.to_string(), false);
        let low = expr
            .eval(&values)
            .unwrap_or_else(|message| panic!("side states of {related}: {message}"));
        values.insert(related.to_string(), true);
        let high = expr
            .eval(&values)
            .unwrap_or_else(|message| panic!("side states of {related}: {message}"));

        // only states that switch the output
        if low != high {
            let sense = if high {
                Sense::PositiveUnate
            } else {
                Sense::NegativeUnate
            };
            states.push((state, sense));
        }
    }
    states
}

/// Every input but the related pin, in pin order
fn others(inputs: &[String], related: &str) -> Vec<String> {
    inputs.iter().filter(|name| *name != related).cloned().collect()
}

/// In binary count order, the first name as the most significant bit
pub fn every_state(names: &[String]) -> Vec<State> {
    (0..(1u64 << names.len()))
        .map(|count| {
            names
                .iter()
                .enumerate()
                .map(|(bit, name)| (name.clone(), (count >> (names.len() - 1 - bit)) & 1 == 1))
                .collect()
        })
        .collect()
}

/// Levels in pin order, then the rest by name
fn ordered<'a>(state: &'a State, order: &'a [String]) -> Vec<(&'a str, bool)> {
    let mut levels: Vec<(&str, bool)> = order
        .iter()
        .filter_map(|name| state.get(name).map(|&value| (name.as_str(), value)))
        .collect();
    levels.extend(
        state
            .iter()
            .filter(|(name, _)| !order.contains(name))
            .map(|(name, &value)| (name.as_str(), value)),
    );
    levels
}

pub fn when(state: &State, order: &[String]) -> String {
    ordered(state, order)
        .into_iter()
        .map(|(name, value)| if value { name.to_string() } else { format!("!{name}") })
        .collect::<Vec<_>>()
        .join("&")
}

/// One `when` term per state, joined by OR
pub fn when_any(states: &[State], order: &[String]) -> String {
    states
        .iter()
        .map(|state| when(state, order))
        .collect::<Vec<_>>()
        .join("|")
}

/// The SDF form of the same states, one parenthesised term per state where there are
/// several, as OpenSTA writes it into COND.
pub fn sdf_cond(states: &[State], order: &[String]) -> String {
    let terms: Vec<String> = states
        .iter()
        .map(|state| {
            ordered(state, order)
                .into_iter()
                .map(|(name, value)| format!("{name} == 1'b{}", u8::from(value)))
                .collect::<Vec<_>>()
                .join(" && ")
        })
        .collect();
    match &terms[..] {
        [one] => one.clone(),
        _ => terms
            .iter()
            .map(|term| format!("({term})"))
            .collect::<Vec<_>>()
            .join(" || "),
    }
}

pub fn condition(states: &[State], order: &[String]) -> Condition {
    Condition {
        when: when_any(states, order),
        sdf_cond: sdf_cond(states, order),
    }
}

/// States of `others` in which `expr` holds
fn states_where(expr: &Expr, others: &[String]) -> Result<Vec<State>, String> {
    if let Some(name) = expr.variables().into_iter().find(|name| !others.contains(name)) {
        return Err(format!("names {name}, which is not a side input"));
    }
    let mut states = Vec::new();
    for state in every_state(others) {
        if expr.eval(&state)? {
            states.push(state);
        }
    }
    Ok(states)
}

/// States of `others` that an SDF condition in the form of `sdf_cond` names. Any other
/// form fails.
fn sdf_states(text: &str, others: &[String]) -> Result<Vec<State>, String> {
    let terms: Vec<&str> = text.split("||").map(str::trim).collect();
    let mut named = Vec::new();
    for term in &terms {
        let inner = match term.strip_prefix('(').and_then(|rest| rest.strip_suffix(')')) {
            Some(inner) if terms.len() > 1 => inner,
            None if terms.len() == 1 => term,
            _ => return Err(format!("term \"{term}\" is not in the written form")),
        };
        let mut levels = State::new();
        for factor in inner.split("&&").map(str::trim) {
            let (name, value) = factor
                .split_once("==")
                .ok_or_else(|| format!("\"{factor}\" is not PIN == 1'b0 or PIN == 1'b1"))?;
            let name = name.trim();
            let value = match value.trim() {
                "1'b0" => false,
                "1'b1" => true,
                other => return Err(format!("\"{other}\" is not 1'b0 or 1'b1")),
            };
            if !others.iter().any(|other| other == name) {
                return Err(format!("names {name}, which is not a side input"));
            }
            if levels.insert(name.to_string(), value).is_some() {
                return Err(format!("names {name} twice in one term"));
            }
        }
        named.push(levels);
    }
    Ok(every_state(others)
        .into_iter()
        .filter(|state| {
            named
                .iter()
                .any(|levels| levels.iter().all(|(name, value)| state[name] == *value))
        })
        .collect())
}

/// The side states of `related` that a condition names. Its `when` and `sdf_cond` must
/// parse and name the same states.
pub fn condition_states(condition: &Condition, inputs: &[String], related: &str) -> Result<Vec<State>, String> {
    let others = others(inputs, related);
    let when = &condition.when;
    let sdf_cond = &condition.sdf_cond;
    let by_when = parse(when)
        .and_then(|expr| states_where(&expr, &others))
        .map_err(|e| format!("`when` \"{when}\": {e}"))?;
    let by_sdf = sdf_states(sdf_cond, &others).map_err(|e| format!("`sdf_cond` \"{sdf_cond}\": {e}"))?;
    if by_when != by_sdf {
        return Err(format!(
            "`sdf_cond` \"{sdf_cond}\" names other side states than `when` \"{when}\""
        ));
    }
    Ok(by_when)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Config;
    use std::path::Path;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn values(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    fn truth_table(text: &str, inputs: &[&str]) -> Vec<bool> {
        let expr = parse(text).unwrap();
        (0..1u32 << inputs.len())
            .map(|count| {
                let mut state = BTreeMap::new();
                for (bit, name) in inputs.iter().enumerate() {
                    let shift = inputs.len() - 1 - bit;
                    state.insert(name.to_string(), (count >> shift) & 1 == 1);
                }
                expr.eval(&state).unwrap()
            })
            .collect()
    }

    // Operators and precedence

    #[test]
    fn operator_spellings_agree() {
        let reference = truth_table("!((A1&A2)|B1)", &["A1", "A2", "B1"]);
        for text in [
            "!(A1 A2 | B1)",
            "(A1*A2+B1)'",
            "!A1&!B1 | !A2&!B1",
            "(A1' + A2') * B1'",
            "!(A1&A2) & !B1",
        ] {
            assert_eq!(truth_table(text, &["A1", "A2", "B1"]), reference, "{text}");
        }
    }

    #[test]
    fn precedence_is_inversion_xor_and_or() {
        assert_eq!(
            truth_table("A|B&C", &["A", "B", "C"]),
            truth_table("A|(B&C)", &["A", "B", "C"])
        );
        assert_eq!(
            truth_table("A&B^C", &["A", "B", "C"]),
            truth_table("A&(B^C)", &["A", "B", "C"])
        );
        assert_eq!(truth_table("!A^B", &["A", "B"]), truth_table("(!A)^B", &["A", "B"]));
        assert_eq!(
            truth_table("A B' + C", &["A", "B", "C"]),
            truth_table("(A&!B)|C", &["A", "B", "C"])
        );
    }

    #[test]
    fn constants() {
        let expr = parse("A & 1 | 0").unwrap();
        assert!(expr.eval(&values(&[("A", true)])).unwrap());
        assert!(!expr.eval(&values(&[("A", false)])).unwrap());
        assert_eq!(expr.variables(), BTreeSet::from(["A".to_string()]));
    }

    #[test]
    fn variables_are_listed_once() {
        let expr = parse("(A&B) | (A&CIN) | (B&CIN)").unwrap();
        assert_eq!(
            expr.variables().into_iter().collect::<Vec<_>>(),
            names(&["A", "B", "CIN"])
        );
    }

    #[test]
    fn printed_form_parses_to_the_same_function() {
        let expr = parse("!(!(A1_N&A2_N) & (B1|B2))").unwrap();
        let again = parse(&expr.to_string()).unwrap();
        let inputs = ["A1_N", "A2_N", "B1", "B2"];
        assert_eq!(
            truth_table(&expr.to_string(), &inputs),
            truth_table(&again.to_string(), &inputs)
        );
    }

    // Functions that fail

    #[test]
    fn unknown_variable_is_an_error() {
        let expr = parse("A&B").unwrap();
        let message = expr.eval(&values(&[("A", true)])).unwrap_err();
        assert!(message.contains('B'), "{message}");
    }

    #[test]
    fn garbled_functions_fail() {
        for text in [
            "",
            "A1 &",
            "(A1 & A2",
            "A1 & A2)",
            "A1 && B1",
            "A1 # B1",
            "A1 | | B1",
            "()",
            "'A",
            "2A",
            "1A",
            "A^",
            "A1 ! ",
        ] {
            assert!(parse(text).is_err(), "{text:?} parsed");
        }
    }

    #[test]
    fn adjacent_operands_without_space_fail() {
        assert!(parse("A(B)").is_err());
        assert!(parse("A (B)").is_ok());
    }

    // Side states

    #[test]
    fn a21oi_side_states() {
        let expr = parse("!((A1&A2) | B1)").unwrap();
        let inputs = names(&["A1", "A2", "B1"]);

        let a1 = side_states(&expr, &inputs, "A1");
        assert_eq!(a1.len(), 1);
        assert_eq!(a1[0].0, values(&[("A2", true), ("B1", false)]));
        assert_eq!(a1[0].1, Sense::NegativeUnate);

        let a2 = side_states(&expr, &inputs, "A2");
        assert_eq!(a2.len(), 1);
        assert_eq!(a2[0].0, values(&[("A1", true), ("B1", false)]));

        let b1 = side_states(&expr, &inputs, "B1");
        let states: Vec<String> = b1.iter().map(|(state, _)| when(state, &inputs)).collect();
        assert_eq!(states, ["!A1&!A2", "!A1&A2", "A1&!A2"]);
        assert!(b1.iter().all(|(_, sense)| *sense == Sense::NegativeUnate));
    }

    #[test]
    fn mux2_select_has_both_senses() {
        let expr = parse("(A0&!S) | (A1&S)").unwrap();
        let inputs = names(&["A0", "A1", "S"]);
        let select = side_states(&expr, &inputs, "S");
        assert_eq!(
            select,
            vec![
                (values(&[("A0", false), ("A1", true)]), Sense::PositiveUnate),
                (values(&[("A0", true), ("A1", false)]), Sense::NegativeUnate),
            ]
        );
        let data = side_states(&expr, &inputs, "A0");
        assert_eq!(data.len(), 2);
        assert!(data.iter().all(|(_, sense)| *sense == Sense::PositiveUnate));
    }

    #[test]
    fn fa_outputs_from_one_input() {
        let inputs = names(&["A", "B", "CIN"]);
        let sum = side_states(&parse("A^B^CIN").unwrap(), &inputs, "CIN");
        let senses: Vec<Sense> = sum.iter().map(|(_, sense)| *sense).collect();
        assert_eq!(
            senses,
            [
                Sense::PositiveUnate,
                Sense::NegativeUnate,
                Sense::NegativeUnate,
                Sense::PositiveUnate
            ]
        );

        let carry = side_states(&parse("(A&B) | (A&CIN) | (B&CIN)").unwrap(), &inputs, "CIN");
        let states: Vec<String> = carry.iter().map(|(state, _)| when(state, &inputs)).collect();
        assert_eq!(states, ["!A&B", "A&!B"]);
        assert!(carry.iter().all(|(_, sense)| *sense == Sense::PositiveUnate));
    }

    #[test]
    fn single_input_has_one_empty_state() {
        let inputs = names(&["A"]);
        let states = side_states(&parse("!A").unwrap(), &inputs, "A");
        assert_eq!(states, vec![(State::new(), Sense::NegativeUnate)]);
        assert_eq!(when(&states[0].0, &inputs), "");
    }

    #[test]
    fn pin_without_effect_has_no_state() {
        let inputs = names(&["A", "B"]);
        assert!(side_states(&parse("A | 1").unwrap(), &inputs, "A").is_empty());
        assert!(side_states(&parse("A").unwrap(), &inputs, "B").is_empty());
    }

    #[test]
    fn when_follows_pin_order() {
        let state = values(&[("A1", true), ("A2", false), ("B1", true)]);
        assert_eq!(when(&state, &names(&["A1", "A2", "B1"])), "A1&!A2&B1");
        assert_eq!(when(&state, &names(&["B1", "A2", "A1"])), "B1&!A2&A1");
        assert_eq!(when(&state, &names(&["A2"])), "!A2&A1&B1");
    }

    // Conditions of non-unate arcs

    #[test]
    fn one_state_gives_a_plain_condition() {
        let states = [values(&[("A0", false), ("A1", true)])];
        let condition = condition(&states, &names(&["A0", "A1", "S"]));
        assert_eq!(condition.when, "!A0&A1");
        assert_eq!(condition.sdf_cond, "A0 == 1'b0 && A1 == 1'b1");
    }

    #[test]
    fn several_states_are_joined_by_or_in_pin_order() {
        let states = [
            values(&[("B", false), ("CIN", false)]),
            values(&[("B", true), ("CIN", true)]),
        ];
        let condition = condition(&states, &names(&["A", "B", "CIN"]));
        assert_eq!(condition.when, "!B&!CIN|B&CIN");
        assert_eq!(
            condition.sdf_cond,
            "(B == 1'b0 && CIN == 1'b0) || (B == 1'b1 && CIN == 1'b1)"
        );
        let inputs = names(&["A", "B", "CIN"]);
        assert_eq!(condition_states(&condition, &inputs, "A").unwrap(), states);
    }

    #[test]
    fn a_condition_must_parse_and_name_the_same_states_twice() {
        let inputs = names(&["A", "B", "CIN"]);
        let good = condition(
            &[
                values(&[("B", false), ("CIN", true)]),
                values(&[("B", true), ("CIN", false)]),
            ],
            &inputs,
        );
        assert_eq!(condition_states(&good, &inputs, "A").unwrap().len(), 2);

        // garbled forms and other states
        for (sdf_cond, reason) in [
            ("", "is not PIN =="),
            ("B == 1'b0 && CIN == 1'b1 || B == 1'b1 && CIN == 1'b0", "written form"),
            (
                "(B == 1'b0 && CIN == 1'b1) || (B == 1'b1 && CIN == 0)",
                "is not 1'b0 or 1'b1",
            ),
            ("(B == 1'b0 && CIN == 1'b1) || (B == 1'b1 && B == 1'b0)", "twice"),
            ("(B == 1'b0 && A == 1'b1) || (B == 1'b1 && CIN == 1'b0)", "names A"),
            (
                "(B == 1'b0 && CIN == 1'b1) || (B == 1'b1 && CIN == 1'b1)",
                "other side states",
            ),
            ("(!B&CIN) || (B&!CIN)", "is not PIN =="),
        ] {
            let garbled = Condition {
                sdf_cond: sdf_cond.into(),
                ..good.clone()
            };
            let message = condition_states(&garbled, &inputs, "A").unwrap_err();
            assert!(message.contains(reason), "{sdf_cond:?}: {message}");
            assert!(message.contains("sdf_cond"), "{message}");
        }

        // a `when` that does not parse, names the related pin or other states
        for (when, reason) in [
            ("!B&CIN|", "`when` \"!B&CIN|\""),
            ("!B&CIN|B&!A", "names A"),
            ("B&!B", "other side states"),
        ] {
            let garbled = Condition {
                when: when.into(),
                ..good.clone()
            };
            let message = condition_states(&garbled, &inputs, "A").unwrap_err();
            assert!(message.contains(reason), "{when:?}: {message}");
        }
    }

    /// A state counts once per cell even when it sets up several outputs, since
    /// one transient measures all outputs of the cell (fa_1).
    #[test]
    fn side_state_counts_match_the_plan() {
        let plan = [
            ("sky130_fd_sc_hd__a21oi_1", 5),
            ("sky130_fd_sc_hd__mux2_2", 6),
            ("sky130_fd_sc_hd__fa_1", 12),
            ("sky130_fd_sc_hd__nand3_4", 3),
            ("sky130_fd_sc_hd__o2bb2ai_1", 12),
            ("sky130_fd_sc_hd__clkbuf_8", 1),
            ("sky130_fd_sc_hd__inv_1", 1),
            ("sky130_fd_sc_hd__nand2_1", 2),
        ];
        let config = Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("config")).unwrap();
        assert_eq!(config.cells.len(), plan.len());

        let mut total = 0;
        for (name, expected) in plan {
            let cell = config.cell(name).unwrap();
            let mut searched = BTreeSet::new();
            for output in &cell.outputs {
                let expr = parse(&output.function).unwrap();
                for related in &cell.inputs {
                    for (state, _) in side_states(&expr, &cell.inputs, related) {
                        searched.insert((related.clone(), when(&state, &cell.inputs)));
                    }
                }
            }
            assert_eq!(searched.len(), expected, "{name}");
            total += searched.len();
        }
        assert_eq!(total, 42);
    }
}
