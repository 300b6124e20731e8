use std::collections::BTreeMap;

// Read-back share of an endpoint arrival
pub const READ_BACK_SHARE: f64 = 0.001;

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
    /// pins past max_capacitance and past max_transition
    pub violations: (usize, usize),
}

/// Reads the one `UXTC_CRITICAL` line and the `UXTC_ENDPOINT` lines of OpenSTA's output.
/// Any other line, a warning among them, fails.
pub fn timing(output: &str) -> std::result::Result<Timing, String> {
    let number = |word: &str, line: &str| {
        word.parse::<f64>()
            .ok()
            .filter(|a| a.is_finite() && *a >= 0.0)
            .ok_or_else(|| format!("garbled arrival in: {line}"))
    };
    let mut critical = None;
    let mut endpoints = BTreeMap::new();
    let mut violations = None;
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
            ["UXTC_LIMITS", capacitance, slew] if violations.is_none() => {
                let count = |word: &str| {
                    word.parse::<usize>()
                        .map_err(|_| format!("garbled violation count in: {line}"))
                };
                violations = Some((count(capacitance)?, count(slew)?));
            }
            _ => return Err(format!("unexpected line from OpenSTA: {line}")),
        }
    }
    let critical = critical.ok_or_else(|| "OpenSTA printed no critical path".to_string())?;
    if endpoints.is_empty() {
        return Err("OpenSTA printed no endpoint".to_string());
    }
    let violations = violations.ok_or_else(|| "OpenSTA printed no limit check".to_string())?;
    Ok(Timing {
        critical,
        endpoints,
        violations,
    })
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
        assert_eq!(report.violations, (0, 0));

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

        // a count of pins past their limits
        let over = timing(&format!("{path}{endpoint}UXTC_LIMITS 1 0\n")).unwrap();
        assert_eq!(over.violations, (1, 0));
    }
}
