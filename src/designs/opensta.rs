use std::collections::BTreeMap;

// Read-back share of an endpoint arrival
pub const READ_BACK_SHARE: f64 = 0.001;

// OpenSTA rounds the limit, the value and the slack to six digits each, so the printed
// slack may differ from the difference of the other two by up to 1.5e-6.
const ROUNDING: f64 = 2e-6;

/// A limit that the library sets on a pin, as OpenSTA checks it
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Limit {
    Capacitance,
    Transition,
}

impl Limit {
    pub const ALL: [Limit; 2] = [Limit::Capacitance, Limit::Transition];

    /// The Liberty attribute
    pub fn attribute(self) -> &'static str {
        match self {
            Limit::Capacitance => "max_capacitance",
            Limit::Transition => "max_transition",
        }
    }

    pub fn from_attribute(word: &str) -> Option<Limit> {
        Limit::ALL.into_iter().find(|l| l.attribute() == word)
    }

    /// The check that `report_check_types` runs
    fn check(self) -> &'static str {
        match self {
            Limit::Capacitance => "max_capacitance",
            Limit::Transition => "max_slew",
        }
    }

    /// The title of its report
    fn title(self) -> &'static str {
        match self {
            Limit::Capacitance => "max capacitance",
            Limit::Transition => "max slew",
        }
    }

    /// The report's column of the pin's value
    fn column(self) -> &'static str {
        match self {
            Limit::Capacitance => "Cap",
            Limit::Transition => "Slew",
        }
    }

    fn quantity(self) -> &'static str {
        match self {
            Limit::Capacitance => "load",
            Limit::Transition => "slew",
        }
    }
}

/// A pin past its limit, in the library's units of pF and ns
#[derive(Debug, Clone, PartialEq)]
pub struct Violation {
    pub limit: Limit,
    pub pin: String,
    pub value: f64,
    pub bound: f64,
}

impl Violation {
    /// A value as the reasons give it, 1.683 ns or 183.8 fF
    pub fn figure(&self, value: f64) -> String {
        match self.limit {
            Limit::Capacitance => format!("{:.1} fF", 1000.0 * value),
            Limit::Transition => format!("{value:.3} ns"),
        }
    }

    /// Such as "_57_/Y has a slew of 1.683 ns over its max_transition of 1.500 ns"
    pub fn reason(&self) -> String {
        format!(
            "{} has a {} of {} over its {} of {}",
            self.pin,
            self.limit.quantity(),
            self.figure(self.value),
            self.limit.attribute(),
            self.figure(self.bound)
        )
    }
}

/// The critical path that an OpenSTA script printed
#[derive(Debug, Clone, PartialEq)]
pub struct Critical {
    pub arrival_ns: f64,
    pub stages: usize,
    pub startpoint: String,
    pub endpoint: String,
}

/// What an OpenSTA script printed of one variant
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub critical: Critical,
    /// latest arrival at each output port and edge, in ns
    pub endpoints: BTreeMap<String, f64>,
    /// pins past their max_capacitance or max_transition, by limit and pin
    pub violations: Vec<Violation>,
}

/// Reads the one `UXTC_CRITICAL` line, the `UXTC_ENDPOINT` lines, the one `UXTC_LIMITS`
/// line and the `UXTC_CHECK` lines of OpenSTA's output. Any other line, a warning among
/// them, fails.
pub fn timing(output: &str) -> std::result::Result<Timing, String> {
    let number = |word: &str, line: &str| {
        word.parse::<f64>()
            .ok()
            .filter(|a| a.is_finite() && *a >= 0.0)
            .ok_or_else(|| format!("garbled arrival in: {line}"))
    };
    let mut critical = None;
    let mut endpoints = BTreeMap::new();
    let mut counts = None;
    let mut reports: BTreeMap<Limit, Vec<&str>> = BTreeMap::new();
    for line in output.lines().map(str::trim).filter(|l| !l.is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            ["UXTC_CRITICAL", arrival, stages, start, end] if critical.is_none() => {
                let arrival_ns = number(arrival, line)?;
                if arrival_ns == 0.0 {
                    return Err(format!("a critical path without delay: {line}"));
                }
                let stages = stages
                    .parse::<usize>()
                    .map_err(|_| format!("garbled stage count in: {line}"))?;
                critical = Some(Critical {
                    arrival_ns,
                    stages,
                    startpoint: start.to_string(),
                    endpoint: end.to_string(),
                });
            }
            ["UXTC_ENDPOINT", port, arrival] if !endpoints.contains_key(port) => {
                endpoints.insert(port.to_string(), number(arrival, line)?);
            }
            ["UXTC_LIMITS", capacitance, slew] if counts.is_none() => {
                let count = |word: &str| {
                    word.parse::<usize>()
                        .map_err(|_| format!("garbled violation count in: {line}"))
                };
                counts = Some([count(capacitance)?, count(slew)?]);
            }
            ["UXTC_CHECK", check, _, ..] => {
                let limit = Limit::ALL
                    .into_iter()
                    .find(|l| l.check() == check)
                    .ok_or_else(|| format!("unexpected line from OpenSTA: {line}"))?;
                let report = line
                    .strip_prefix("UXTC_CHECK")
                    .and_then(|rest| rest.trim_start().strip_prefix(check))
                    .map_or("", str::trim);
                reports.entry(limit).or_default().push(report);
            }
            _ => return Err(format!("unexpected line from OpenSTA: {line}")),
        }
    }
    let critical = critical.ok_or_else(|| "OpenSTA printed no critical path".to_string())?;
    if endpoints.is_empty() {
        return Err("OpenSTA printed no endpoint".to_string());
    }
    let counts = counts.ok_or_else(|| "OpenSTA printed no limit check".to_string())?;
    let mut violations = Vec::new();
    for (limit, count) in Limit::ALL.into_iter().zip(counts) {
        let report = reports.remove(&limit).unwrap_or_default();
        violations.extend(violators(limit, &report, count)?);
    }
    violations.sort_by(|a, b| (a.limit, &a.pin).cmp(&(b.limit, &b.pin)));
    Ok(Timing {
        critical,
        endpoints,
        violations,
    })
}

/// The pins of one `report_check_types -violators` report, which must list as many pins as
/// OpenSTA counts. A pin listed within its limit or with a slack that is not the
/// difference of the two fails.
fn violators(limit: Limit, report: &[&str], count: usize) -> std::result::Result<Vec<Violation>, String> {
    let what = format!("OpenSTA's {} report", limit.check());
    if report.is_empty() && count == 0 {
        return Ok(Vec::new());
    }
    let [title, columns, rule, rows @ ..] = report else {
        return Err(format!("{what} is cut short after {} lines", report.len()));
    };
    let words = |line: &str| line.split_whitespace().map(String::from).collect::<Vec<_>>();
    if words(title) != words(limit.title()) {
        return Err(format!("{what} has the title {title}"));
    }
    if words(columns) != ["Pin", "Limit", limit.column(), "Slack"] {
        return Err(format!("{what} has the columns {columns}"));
    }
    if !rule.chars().all(|c| c == '-') {
        return Err(format!("{what} has no rule under its columns: {rule}"));
    }
    if rows.len() != count {
        return Err(format!(
            "OpenSTA counts {count} pins past their {} and lists {}",
            limit.attribute(),
            rows.len()
        ));
    }
    let mut listed: Vec<Violation> = Vec::new();
    for row in rows {
        let number = |word: &str| {
            word.parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| format!("garbled figure {word} in {what}: {row}"))
        };
        let [pin, bound, value, slack, "(VIOLATED)"] = row.split_whitespace().collect::<Vec<_>>()[..] else {
            return Err(format!("unexpected line in {what}: {row}"));
        };
        let (bound, value, slack) = (number(bound)?, number(value)?, number(slack)?);
        if bound <= 0.0 || value < bound {
            return Err(format!("{what} lists {pin} within its limit: {row}"));
        }
        if (bound - value - slack).abs() > ROUNDING {
            return Err(format!(
                "{what} gives {pin} a slack that is not its limit less its value: {row}"
            ));
        }
        if listed.iter().any(|v| v.pin == pin) {
            return Err(format!("{what} lists {pin} twice"));
        }
        listed.push(Violation {
            limit,
            pin: pin.to_string(),
            value,
            bound,
        });
    }
    Ok(listed)
}

/// The largest share by which an endpoint's arrival moved in the read-back. An endpoint
/// that only one side timed fails.
pub fn read_back_change(written: &Timing, read: &Timing) -> std::result::Result<f64, String> {
    let mut largest = 0.0f64;
    for (port, &arrival) in &written.endpoints {
        let &again = read
            .endpoints
            .get(port)
            .ok_or_else(|| format!("{port} has no arrival after the read-back"))?;
        if arrival > 0.0 {
            largest = largest.max((again - arrival).abs() / arrival);
        } else if again != 0.0 {
            return Err(format!("{port} moved from no delay to {again} ns"));
        }
    }
    if let Some(port) = read.endpoints.keys().find(|p| !written.endpoints.contains_key(*p)) {
        return Err(format!("{port} has an arrival only after the read-back"));
    }
    Ok(largest)
}

/// An endpoint's read-back arrival within 0.1% of the written one
pub fn read_back_holds(change: f64) -> bool {
    change <= READ_BACK_SHARE
}

/// What OpenSTA prints for `lines` with no limit violation
#[cfg(test)]
pub(super) fn timed(lines: &str) -> Timing {
    timing(&format!("{lines}UXTC_LIMITS 0 0\n")).unwrap()
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = "UXTC_LIMITS 0 0\n";

    #[test]
    fn the_read_back_holds_every_endpoint_to_a_thousandth_either_way() {
        let written = timed(
            "UXTC_CRITICAL 3.58165 15 s overflow\nUXTC_ENDPOINT overflow/rise 3.58165\nUXTC_ENDPOINT sum[7]/fall 3.4\n",
        );
        let read = |overflow: f64, sum: f64| {
            timed(&format!(
                "UXTC_CRITICAL {overflow} 15 s overflow\nUXTC_ENDPOINT overflow/rise {overflow}\nUXTC_ENDPOINT sum[7]/fall {sum}\n"
            ))
        };
        let holds = |overflow, sum| read_back_holds(read_back_change(&written, &read(overflow, sum)).unwrap());
        assert!(holds(3.58165 * 1.000999, 3.4));
        assert!(!holds(3.58165 * 1.001001, 3.4));
        assert!(holds(3.58165, 3.4 * 0.999001));
        assert!(!holds(3.58165, 3.4 * 0.998999));
        // the overwritten sense of R21
        assert!(!holds(3.508, 3.4));

        // an endpoint on one side only
        let fewer = timed("UXTC_CRITICAL 3.58165 15 s overflow\nUXTC_ENDPOINT overflow/rise 3.58165\n");
        assert!(read_back_change(&written, &fewer).is_err());
        assert!(read_back_change(&fewer, &written).is_err());
    }

    #[test]
    fn opensta_output_gives_one_critical_path_or_fails() {
        let report = timed("UXTC_CRITICAL 0.623469 4 a[1] gt\nUXTC_ENDPOINT gt/rise 0.623469\n");
        assert_eq!(report.critical.stages, 4);
        assert_eq!(report.critical.endpoint, "gt");
        assert!((report.critical.arrival_ns - 0.623469).abs() < 1e-12);
        assert!(report.violations.is_empty());

        // a warning, garbled figures, a second path, no endpoint, no limits and no path
        let endpoint = "UXTC_ENDPOINT gt/rise 0.6\n";
        let path = "UXTC_CRITICAL 0.6 4 a gt\n";
        assert!(
            timing(&format!(
                "Warning: sdf.sdf line 3, unknown cell\n{path}{endpoint}{LIMITS}"
            ))
            .is_err()
        );
        assert!(timing(&format!("UXTC_CRITICAL nan 4 a gt\n{endpoint}{LIMITS}")).is_err());
        assert!(timing(&format!("UXTC_CRITICAL 0.6 four a gt\n{endpoint}{LIMITS}")).is_err());
        assert!(timing(&format!("{path}UXTC_ENDPOINT gt/rise -1\n{LIMITS}")).is_err());
        assert!(timing(&format!("{path}{endpoint}UXTC_LIMITS 0 x\n")).is_err());
        assert!(timing(&format!("{path}UXTC_CRITICAL 0.7 5 a gt\n{endpoint}{LIMITS}")).is_err());
        assert!(timing(&format!("{path}{LIMITS}")).is_err());
        assert!(timing(&format!("{path}{endpoint}")).is_err());
        assert!(timing(&format!("{endpoint}{LIMITS}")).is_err());
        assert!(timing("").is_err());

        // a count of pins past their limits without OpenSTA's list of them
        assert!(timing(&format!("{path}{endpoint}UXTC_LIMITS 1 0\n")).is_err());
    }

    const SLOW: &str = "_80_/Y 1.500000 1.918778 -0.418778 (VIOLATED)";
    const SLOWER: &str = "_57_/Y 1.500000 1.683215 -0.183215 (VIOLATED)";

    /// OpenSTA's output for the comparator with `rows` in its max_slew report and `count`
    /// pins counted past max_transition
    fn slews(count: usize, rows: &[&str]) -> std::result::Result<Timing, String> {
        let mut text = format!("UXTC_CRITICAL 5.6 8 a[0] lt\nUXTC_ENDPOINT lt/rise 5.6\nUXTC_LIMITS 0 {count}\n");
        let head = [
            "max slew",
            "Pin                                        Limit        Slew       Slack",
            "------------------------------------------------------------------------",
        ];
        for line in head.iter().chain(rows) {
            text.push_str(&format!("UXTC_CHECK max_slew {line}\n"));
        }
        timing(&text)
    }

    #[test]
    fn each_pin_past_its_limit_comes_with_its_value_and_limit_in_either_order() {
        let found = slews(2, &[SLOW, SLOWER]).unwrap().violations;
        assert_eq!(found, slews(2, &[SLOWER, SLOW]).unwrap().violations);
        let pins: Vec<&str> = found.iter().map(|v| v.pin.as_str()).collect();
        assert_eq!(pins, ["_57_/Y", "_80_/Y"]);
        assert_eq!(found[1].limit, Limit::Transition);
        assert_eq!(found[1].value, 1.918778);
        assert_eq!(found[1].bound, 1.5);
        assert_eq!(
            found[0].reason(),
            "_57_/Y has a slew of 1.683 ns over its max_transition of 1.500 ns"
        );

        // a pin past max_capacitance, as OpenSTA lists a driver of 74 nand2_1 inputs
        let loads = "UXTC_CRITICAL 0.2 2 a y\nUXTC_ENDPOINT y/rise 0.2\nUXTC_LIMITS 1 0\n\
            UXTC_CHECK max_capacitance max capacitance\n\
            UXTC_CHECK max_capacitance Pin   Limit   Cap   Slack\n\
            UXTC_CHECK max_capacitance -----------------------\n\
            UXTC_CHECK max_capacitance driver/Y 0.181284 0.183829 -0.002545 (VIOLATED)\n";
        let found = timing(loads).unwrap().violations;
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].limit, Limit::Capacitance);
        assert_eq!(
            found[0].reason(),
            "driver/Y has a load of 183.8 fF over its max_capacitance of 181.3 fF"
        );
    }

    #[test]
    fn a_pin_listed_within_its_limit_fails() {
        let just_past = slews(1, &["_57_/Y 1.500000 1.500001 -0.000001 (VIOLATED)"]).unwrap();
        assert_eq!(just_past.violations[0].value, 1.500001);
        let just_inside = slews(1, &["_57_/Y 1.500000 1.499999 0.000001 (VIOLATED)"]).unwrap_err();
        assert!(just_inside.contains("within its limit"), "{just_inside}");

        // the slack must be the limit less the value, to the rounding of six digits
        assert!(slews(1, &["_57_/Y 1.500000 1.683215 -0.183216 (VIOLATED)"]).is_ok());
        let off = slews(1, &["_57_/Y 1.500000 1.683215 -0.183218 (VIOLATED)"]).unwrap_err();
        assert!(off.contains("not its limit less its value"), "{off}");
    }

    #[test]
    fn a_garbled_missing_or_unknown_limit_line_fails() {
        // more or fewer pins than OpenSTA counts, or one pin twice
        assert!(
            slews(2, &[SLOW])
                .unwrap_err()
                .contains("counts 2 pins past their max_transition and lists 1")
        );
        assert!(slews(1, &[SLOW, SLOWER]).is_err());
        assert!(slews(2, &[SLOW, SLOW]).unwrap_err().contains("twice"));

        // garbled rows
        for row in [
            "_57_/Y 1.500000 1.68x -0.183215 (VIOLATED)",
            "_57_/Y 1.500000 1.683215 -0.183215",
            "_57_/Y 1.500000 1.683215 -0.183215 (MET)",
            "_57_/Y 1.500000 inf -inf (VIOLATED)",
            "_57_/Y 0 1.683215 -1.683215 (VIOLATED)",
            "Warning: slew limit",
        ] {
            assert!(slews(1, &[row]).is_err(), "{row}");
        }

        // a report cut short, or with another title or columns
        let head = "UXTC_CRITICAL 5.6 8 a[0] lt\nUXTC_ENDPOINT lt/rise 5.6\nUXTC_LIMITS 0 1\n";
        let cut = format!("{head}UXTC_CHECK max_slew max slew\nUXTC_CHECK max_slew {SLOWER}\n");
        assert!(timing(&cut).unwrap_err().contains("cut short"));
        assert!(timing(head).unwrap_err().contains("cut short"));
        let retitled = format!(
            "{head}UXTC_CHECK max_slew min slew\nUXTC_CHECK max_slew Pin Limit Slew Slack\nUXTC_CHECK max_slew ---\nUXTC_CHECK max_slew {SLOWER}\n"
        );
        assert!(timing(&retitled).unwrap_err().contains("title"));
        let columns = retitled
            .replace("min slew", "max slew")
            .replace("Limit Slew", "Limit Cap");
        assert!(timing(&columns).unwrap_err().contains("columns"));
        assert!(timing(&columns.replace("Limit Cap", "Limit Slew")).is_ok());

        // a check that uxtc does not read
        let fanout = format!("{head}UXTC_CHECK max_fanout max fanout\n");
        assert!(timing(&fanout).unwrap_err().contains("unexpected line"));
    }
}
