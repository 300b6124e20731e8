mod common;

use common::second_simulation;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const LOAD_F: f64 = 10e-15;
const VDD: f64 = 1.8;

// Agreement of OpenSTA's internal energy with ngspice's
const ENERGY_SHARE: f64 = 0.05;
const ENERGY_FLOOR_FJ: f64 = 1.0;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Within 5% of the ngspice energy or 1 fJ, whichever is larger.
fn agrees(opensta_fj: f64, ngspice_fj: f64) -> bool {
    (opensta_fj - ngspice_fj).abs() <= (ENERGY_SHARE * ngspice_fj.abs()).max(ENERGY_FLOOR_FJ)
}

/// The named values of the tagged line that the script prints.
fn tagged(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let line = text
        .lines()
        .find(|l| l.starts_with("UXTC "))
        .ok_or_else(|| format!("no UXTC line in:\n{text}"))?;
    let words: Vec<&str> = line.split_whitespace().skip(1).collect();
    if words.is_empty() || !words.len().is_multiple_of(2) {
        return Err(format!("unpaired names and values in: {line}"));
    }
    words
        .chunks(2)
        .map(|pair| {
            let value: f64 = pair[1]
                .parse()
                .map_err(|_| format!("garbled value {} in: {line}", pair[1]))?;
            // Rust parses nan and inf as numbers, so they are refused here.
            if !value.is_finite() {
                return Err(format!("{} is {} in: {line}", pair[0], pair[1]));
            }
            Ok((pair[0].to_string(), value))
        })
        .collect()
}

/// One input toggling once per period with the others held, as OpenSTA and ngspice see it.
struct Case {
    deck: &'static str,
    toggle: &'static str,
    high: &'static str,
    low: &'static str,
    /// why the case may miss, where it is a listed miss that does not fail the test
    listed_miss: Option<&'static str>,
}

// The first event is the specification's. The others show how far one table per output,
// edge and related pin follows the side state, and they gate as well.
const CASES: [Case; 3] = [
    Case {
        deck: "fa_1_a_toggle.sp",
        toggle: "A",
        high: "B",
        low: "CIN",
        listed_miss: None,
    },
    Case {
        deck: "fa_1_a_alone.sp",
        toggle: "A",
        high: "",
        low: "B CIN",
        listed_miss: None,
    },
    Case {
        deck: "fa_1_cin_toggle.sp",
        toggle: "CIN",
        high: "A B",
        low: "",
        listed_miss: None,
    },
];

fn opensta(library: &Path, case: &Case) -> Result<BTreeMap<String, f64>, String> {
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root().join("tests/cases/opensta/fa_1_energy.tcl"))
        .env("UXTC_LIBERTY", library)
        .env("UXTC_NETLIST", root().join("tests/cases/opensta/fa_1_one.v"))
        .env("UXTC_TOGGLE", case.toggle)
        .env("UXTC_HIGH", case.high)
        .env("UXTC_LOW", case.low)
        .output()
        .map_err(|e| format!("sta does not run: {e}"))?;
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    if !output.status.success() {
        return Err(format!("sta failed on {}:\n{text}", library.display()));
    }
    tagged(&text)
}

fn value(values: &BTreeMap<String, f64>, name: &str) -> f64 {
    *values.get(name).unwrap_or_else(|| panic!("no {name} in {values:?}"))
}

fn library() -> PathBuf {
    std::env::var("UXTC_FA_1_LIBRARY")
        .map(PathBuf::from)
        .unwrap_or_else(|_| root().join("liberty/tt_025C_1v80/sky130_fd_sc_hd__fa_1.lib"))
}

/// Edges of one output over the two events: +1 where it rose, -1 where it fell.
fn edges(before: f64, between: f64, after: f64) -> Result<[i32; 2], String> {
    let level = |v: f64| {
        if v < 0.1 * VDD {
            Ok(0)
        } else if v > 0.9 * VDD {
            Ok(1)
        } else {
            Err(format!("an output is at {v} V, at neither rail"))
        }
    };
    let (a, b, c) = (level(before)?, level(between)?, level(after)?);
    Ok([b - a, c - b])
}

/// OpenSTA adds the internal power of COUT and SUM, and takes the mean of a rising and a
/// falling toggle, so the ngspice run holds one of each. Where an edge switches both
/// outputs, the two tables must count the event once between them.
#[test]
fn fa_1_internal_energy_in_opensta_matches_ngspice() {
    let mut failures = Vec::new();
    for case in &CASES {
        let values = opensta(&library(), case).unwrap();
        let period = value(&values, "period_ns") * 1e-9;
        let opensta_fj = value(&values, "internal_w") * period * 1e15;

        let [
            rise,
            fall,
            cout_before,
            cout_between,
            cout_after,
            sum_before,
            sum_between,
            sum_after,
        ] = second_simulation(case.deck, "TOGGLE", 8)[..]
        else {
            unreachable!()
        };
        let cout = edges(cout_before, cout_between, cout_after).unwrap();
        let sum = edges(sum_before, sum_between, sum_after).unwrap();
        assert!(
            sum.iter().all(|e| *e != 0),
            "{}: SUM does not follow {}",
            case.deck,
            case.toggle
        );

        // Each output that toggles switches its load once a period, which OpenSTA's
        // switching power must show too, or it did not take the activities as set.
        let toggling = [cout, sum].iter().filter(|e| e[0] != 0).count() as f64;
        let switching_w = toggling * 0.5 * LOAD_F * VDD * VDD / period;
        let opensta_switching = value(&values, "switching_w");
        assert!(
            (opensta_switching - switching_w).abs() < 1e-3 * switching_w,
            "{}: OpenSTA switching power {opensta_switching:e} W where {toggling} outputs toggle",
            case.deck
        );

        // each rising output charges its load from the supply
        let load = LOAD_F * VDD * VDD;
        let rising = |k: usize| [cout[k], sum[k]].iter().filter(|e| **e > 0).count() as f64;
        let ngspice_fj = 0.5 * ((rise - rising(0) * load) + (fall - rising(1) * load)) * 1e15;
        let holds = agrees(opensta_fj, ngspice_fj);
        eprintln!(
            "{} toggling with {} high and {} low: OpenSTA {opensta_fj:.2} fJ, ngspice {ngspice_fj:.2} fJ a toggle{}",
            case.toggle,
            if case.high.is_empty() { "none" } else { case.high },
            if case.low.is_empty() { "none" } else { case.low },
            match (holds, case.listed_miss) {
                (false, Some(reason)) => format!(", a listed miss: {reason}"),
                _ => String::new(),
            }
        );
        if !holds && case.listed_miss.is_none() {
            failures.push(format!(
                "{}: OpenSTA {opensta_fj:.2} fJ, ngspice {ngspice_fj:.2} fJ",
                case.deck
            ));
        }
    }
    assert!(failures.is_empty(), "{failures:?}");
}

#[test]
fn agreement_is_five_percent_or_one_femtojoule() {
    // 5% of 40 fJ is 2 fJ
    assert!(agrees(41.99, 40.0));
    assert!(!agrees(42.01, 40.0));
    assert!(agrees(38.01, 40.0));
    assert!(!agrees(37.99, 40.0));
    // 1 fJ is the larger bound below 20 fJ
    assert!(agrees(10.99, 10.0));
    assert!(!agrees(11.01, 10.0));
    assert!(!agrees(8.99, 10.0));
}

#[test]
fn a_missing_or_garbled_script_output_fails() {
    assert!(tagged("").is_err());
    assert!(tagged("UXTC period_ns 10 internal_w").is_err());
    assert!(tagged("UXTC period_ns 10 internal_w nan_watts").is_err());
    let values = tagged("Warning: x\nUXTC period_ns 10 internal_w 2.5e-6").unwrap();
    assert_eq!(value(&values, "internal_w"), 2.5e-6);
    assert!(edges(0.0, 0.9, 1.8).is_err());
    assert_eq!(edges(0.0, 1.8, 0.0), Ok([1, -1]));
    assert_eq!(edges(1.8, 1.8, 1.8), Ok([0, 0]));
}

#[test]
fn a_value_that_is_not_finite_fails_naming_it() {
    for word in ["nan", "NaN", "inf", "-inf", "infinity", "1e309"] {
        let line = format!("UXTC period_ns 10 internal_w {word} switching_w 1e-6");
        let error = tagged(&line).unwrap_err();
        assert!(error.contains(&format!("internal_w is {word}")), "{word}: {error}");
    }
    // the largest finite values stay
    let values = tagged("UXTC internal_w 1.7e308 switching_w -1.7e308").unwrap();
    assert_eq!(value(&values, "internal_w"), 1.7e308);
    assert_eq!(value(&values, "switching_w"), -1.7e308);
}

/// OpenSTA must run and refuse the cut library itself, naming it, so that a missing `sta`
/// fails here too.
#[test]
fn a_garbled_library_fails_naming_it() {
    let library = root().join("tests/cases/opensta/nokit.lib");
    assert!(library.is_file(), "{} is missing", library.display());
    let error = opensta(&library, &CASES[0]).unwrap_err();
    let named = format!("{} line 12, syntax error", library.display());
    assert!(
        error.lines().any(|l| l.starts_with("Error:") && l.contains(&named)),
        "OpenSTA printed no syntax error naming the library: {error}"
    );
}
