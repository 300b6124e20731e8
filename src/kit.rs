use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{Error, Result, read_text};
use crate::liberty::parser::{self, Group};
use crate::model::{Header, Table};

/// Slew index and load index
pub type Grid = (Vec<f64>, Vec<f64>);

#[derive(Debug, Clone, PartialEq)]
pub struct Kit {
    pub header: Header,
    /// cells whose outputs share one grid
    pub grids: BTreeMap<String, Grid>,
    /// by cell, then output pin
    pub pin_grids: BTreeMap<String, BTreeMap<String, Grid>>,
    /// square micrometres, from the LEF SIZE
    pub areas: BTreeMap<String, f64>,
}

pub fn read(liberty: &Path, lef: &Path, cells: &[String]) -> Result<Kit> {
    let library = parser::read_file(liberty)?;
    from_library(&library, liberty, lef, cells)
}

/// `liberty` only names it in errors
pub fn from_library(library: &Group, liberty: &Path, lef: &Path, cells: &[String]) -> Result<Kit> {
    let in_liberty = |message: String| Error::Parse {
        path: liberty.to_path_buf(),
        message,
    };

    // header and output grids
    let header = header(library).map_err(in_liberty)?;
    let mut grids = BTreeMap::new();
    let mut pin_grids = BTreeMap::new();
    for cell in cells {
        let pins = output_grids(library, cell).map_err(in_liberty)?;
        let mut distinct = pins.values();
        if let Some(first) = distinct.next()
            && distinct.all(|g| g == first)
        {
            grids.insert(cell.clone(), first.clone());
        }
        pin_grids.insert(cell.clone(), pins);
    }

    // every slew index ends at the slew limit
    for (cell, pins) in &pin_grids {
        for (pin, (slews, _)) in pins {
            slew_index_ends_at(slews, header.default_max_transition)
                .map_err(|message| in_liberty(format!("{cell} pin {pin}: {message}")))?;
        }
    }

    // areas from the LEF sizes
    let sizes = macro_sizes(&read_text(lef)?).map_err(|message| Error::Parse {
        path: lef.to_path_buf(),
        message,
    })?;
    let mut areas = BTreeMap::new();
    for cell in cells {
        let (width, height) = sizes.get(cell).ok_or_else(|| Error::Parse {
            path: lef.to_path_buf(),
            message: format!("no MACRO {cell} with a SIZE"),
        })?;
        areas.insert(cell.clone(), width * height);
    }

    Ok(Kit {
        header,
        grids,
        pin_grids,
        areas,
    })
}

/// Every header field must be present
pub fn header(library: &Group) -> std::result::Result<Header, String> {
    // text and number fields
    let text = |name: &str| -> std::result::Result<String, String> {
        library
            .simple(name)
            .map(str::to_string)
            .ok_or_else(|| format!("library header has no `{name}`"))
    };
    let number = |name: &str| library.number(name);

    // capacitive load unit
    let load_unit = library
        .complex("capacitive_load_unit")
        .ok_or_else(|| "library header has no `capacitive_load_unit`".to_string())?;
    let capacitive_load_unit = match load_unit {
        [scale, unit] => {
            let scale: f64 = scale
                .parse()
                .ok()
                .filter(|v: &f64| v.is_finite() && *v > 0.0)
                .ok_or_else(|| format!("capacitive_load_unit scale {scale:?} is not a positive number"))?;
            (scale, unit.clone())
        }
        other => {
            return Err(format!("capacitive_load_unit has {} arguments, not 2", other.len()));
        }
    };

    Ok(Header {
        time_unit: text("time_unit")?,
        voltage_unit: text("voltage_unit")?,
        current_unit: text("current_unit")?,
        leakage_power_unit: text("leakage_power_unit")?,
        pulling_resistance_unit: text("pulling_resistance_unit")?,
        capacitive_load_unit,
        input_threshold_pct_rise: number("input_threshold_pct_rise")?,
        input_threshold_pct_fall: number("input_threshold_pct_fall")?,
        output_threshold_pct_rise: number("output_threshold_pct_rise")?,
        output_threshold_pct_fall: number("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: number("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: number("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: number("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: number("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: number("slew_derate_from_library")?,
        default_max_transition: number("default_max_transition")?,
    })
}

impl Kit {
    /// Outputs of one cell may differ in their load index, as COUT and SUM of fa_1 do in the
    /// shipped library.
    pub fn grid(&self, cell: &str, pin: &str) -> std::result::Result<&Grid, String> {
        self.pin_grids
            .get(cell)
            .ok_or_else(|| format!("kit grids hold no cell {cell}"))?
            .get(pin)
            .ok_or_else(|| format!("kit grids hold no output {pin} of {cell}"))
    }
}

/// Pin delay tables share one grid
pub fn output_grids(library: &Group, cell: &str) -> std::result::Result<BTreeMap<String, Grid>, String> {
    let group = library.find("cell", cell).ok_or_else(|| format!("no cell {cell}"))?;
    let mut grids = BTreeMap::new();
    for pin in group.groups_of("pin") {
        let pin_name = pin.name().unwrap_or("?");
        let mut found: Option<(Grid, String)> = None;

        // each delay table against the first
        for timing in pin.groups_of("timing") {
            let related = timing.simple("related_pin").unwrap_or("?");
            for kind in ["cell_rise", "cell_fall"] {
                for table in timing.groups_of(kind) {
                    let place = format!("{cell} pin {pin_name} related pin {related} {kind}");
                    let table = Table::from_group(table).map_err(|e| format!("{place}: {e}"))?;
                    match &found {
                        None => found = Some(((table.index_1, table.index_2), place)),
                        Some(((index_1, index_2), first)) => {
                            if *index_1 != table.index_1 || *index_2 != table.index_2 {
                                return Err(format!("{place} has another grid than {first}"));
                            }
                        }
                    }
                }
            }
        }

        // two-dimensional grids only
        if let Some((grid, place)) = found {
            if grid.1.is_empty() {
                return Err(format!("{place} is one-dimensional"));
            }
            grids.insert(pin_name.to_string(), grid);
        }
    }
    if grids.is_empty() {
        return Err(format!("cell {cell} has no delay table"));
    }
    Ok(grids)
}

fn slew_index_ends_at(slews: &[f64], limit: f64) -> std::result::Result<(), String> {
    let Some(&last) = slews.last() else {
        return Err("the slew index is empty".to_string());
    };
    if (last - limit).abs() > 1e-9 * limit.abs() {
        return Err(format!(
            "the slew index ends at {last} ns, not at the default_max_transition of {limit} ns"
        ));
    }
    Ok(())
}

/// Width and height of sized macros
fn macro_sizes(text: &str) -> std::result::Result<BTreeMap<String, (f64, f64)>, String> {
    let mut sizes = BTreeMap::new();
    let mut current: Option<&str> = None;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match (words.as_slice(), current) {
            (["MACRO", name, ..], _) => current = Some(name),
            (["END", name, ..], Some(open)) if *name == open => current = None,
            (["SIZE", width, "BY", height, ..], Some(open)) => {
                let parse = |word: &str| -> std::result::Result<f64, String> {
                    word.parse::<f64>()
                        .ok()
                        .filter(|v| v.is_finite() && *v > 0.0)
                        .ok_or_else(|| format!("line {}: SIZE of {open} has {word:?}", number + 1))
                };
                sizes.insert(open.to_string(), (parse(width)?, parse(height)?));
            }
            _ => {}
        }
    }
    Ok(sizes)
}

/// Written library header against the kit's
pub fn header_matches(ours: &Group, kit: &Header) -> std::result::Result<(), String> {
    let found = header(ours)?;
    let mut differences = Vec::new();

    // unit names
    let texts = [
        ("time_unit", &found.time_unit, &kit.time_unit),
        ("voltage_unit", &found.voltage_unit, &kit.voltage_unit),
        ("current_unit", &found.current_unit, &kit.current_unit),
        ("leakage_power_unit", &found.leakage_power_unit, &kit.leakage_power_unit),
        (
            "pulling_resistance_unit",
            &found.pulling_resistance_unit,
            &kit.pulling_resistance_unit,
        ),
        (
            "capacitive_load_unit",
            &found.capacitive_load_unit.1,
            &kit.capacitive_load_unit.1,
        ),
    ];
    for (name, a, b) in texts {
        if a != b {
            differences.push(format!("{name} is {a:?} against {b:?} in the kit"));
        }
    }

    // numbers to a relative 1e-9
    let numbers = [
        (
            "capacitive_load_unit",
            found.capacitive_load_unit.0,
            kit.capacitive_load_unit.0,
        ),
        (
            "input_threshold_pct_rise",
            found.input_threshold_pct_rise,
            kit.input_threshold_pct_rise,
        ),
        (
            "input_threshold_pct_fall",
            found.input_threshold_pct_fall,
            kit.input_threshold_pct_fall,
        ),
        (
            "output_threshold_pct_rise",
            found.output_threshold_pct_rise,
            kit.output_threshold_pct_rise,
        ),
        (
            "output_threshold_pct_fall",
            found.output_threshold_pct_fall,
            kit.output_threshold_pct_fall,
        ),
        (
            "slew_lower_threshold_pct_rise",
            found.slew_lower_threshold_pct_rise,
            kit.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_lower_threshold_pct_fall",
            found.slew_lower_threshold_pct_fall,
            kit.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_rise",
            found.slew_upper_threshold_pct_rise,
            kit.slew_upper_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_fall",
            found.slew_upper_threshold_pct_fall,
            kit.slew_upper_threshold_pct_fall,
        ),
        (
            "slew_derate_from_library",
            found.slew_derate_from_library,
            kit.slew_derate_from_library,
        ),
        (
            "default_max_transition",
            found.default_max_transition,
            kit.default_max_transition,
        ),
    ];
    for (name, a, b) in numbers {
        if (a - b).abs() > 1e-9 * b.abs().max(1.0) {
            differences.push(format!("{name} is {a} against {b} in the kit"));
        }
    }

    if differences.is_empty() {
        Ok(())
    } else {
        Err(differences.join("; "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{parse, write_group, writer};
    use crate::model::Point;
    use std::path::PathBuf;
    use std::sync::OnceLock;

    const CELLS: [&str; 8] = [
        "sky130_fd_sc_hd__a21oi_1",
        "sky130_fd_sc_hd__mux2_2",
        "sky130_fd_sc_hd__fa_1",
        "sky130_fd_sc_hd__nand3_4",
        "sky130_fd_sc_hd__o2bb2ai_1",
        "sky130_fd_sc_hd__clkbuf_8",
        "sky130_fd_sc_hd__inv_1",
        "sky130_fd_sc_hd__nand2_1",
    ];

    fn cells(names: &[&str]) -> Vec<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    fn kit_folder() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
        PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd")
    }

    fn kit_liberty() -> PathBuf {
        kit_folder().join("lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    }

    fn kit_lef() -> PathBuf {
        kit_folder().join("lef/sky130_fd_sc_hd.lef")
    }

    // The shipped library takes a while to parse in a debug build, so the
    // tests share one reading.
    fn shipped() -> &'static Kit {
        static KIT: OnceLock<Kit> = OnceLock::new();
        KIT.get_or_init(|| read(&kit_liberty(), &kit_lef(), &cells(&CELLS)).unwrap())
    }

    #[test]
    fn reads_the_shipped_kit() {
        let kit = shipped();
        assert_eq!(kit.header.time_unit, "1ns");
        assert_eq!(kit.header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(kit.header.input_threshold_pct_rise, 50.0);
        assert_eq!(kit.header.output_threshold_pct_fall, 50.0);
        assert_eq!(kit.header.slew_lower_threshold_pct_rise, 20.0);
        assert_eq!(kit.header.slew_upper_threshold_pct_fall, 80.0);
        assert_eq!(kit.header.slew_derate_from_library, 1.0);
        let (slews, loads) = &kit.grids["sky130_fd_sc_hd__a21oi_1"];
        assert_eq!(slews.len(), 7);
        assert_eq!(loads.len(), 7);
        assert_eq!(slews[0], 0.01);
        assert_eq!(slews[6], 1.5);
        assert_eq!(loads[0], 0.0005);
        assert_eq!(
            kit.grid("sky130_fd_sc_hd__a21oi_1", "Y").unwrap(),
            &(slews.clone(), loads.clone())
        );

        // fa_1 outputs differ in load index
        assert!(!kit.grids.contains_key("sky130_fd_sc_hd__fa_1"));
        let (_, cout) = kit.grid("sky130_fd_sc_hd__fa_1", "COUT").unwrap();
        let (_, sum) = kit.grid("sky130_fd_sc_hd__fa_1", "SUM").unwrap();
        assert_eq!(cout.len(), 7);
        assert_eq!(sum.len(), 7);
        assert_ne!(cout, sum);
        assert!(kit.grid("sky130_fd_sc_hd__fa_1", "A").is_err());
        assert_eq!(kit.grids.len(), 7);

        assert!((kit.areas["sky130_fd_sc_hd__a21oi_1"] - 1.84 * 2.72).abs() < 1e-9);
        assert!((kit.areas["sky130_fd_sc_hd__inv_1"] - 1.38 * 2.72).abs() < 1e-9);
    }

    #[test]
    fn written_header_matches_the_kit() {
        let kit = shipped();
        let at = Point {
            name: "tt_n40C_1v20".into(),
            process: "tt".into(),
            vdd: 1.2,
            temp: -40.0,
        };
        let lib = writer::library(&kit.header, &at, "uxtc_tt_n40C_1v20", &[], "header test").unwrap();
        let lib = parse(&write_group(&lib)).unwrap();
        header_matches(&lib, &kit.header).unwrap();

        let mut changed = kit.header.clone();
        changed.slew_upper_threshold_pct_rise = 90.0;
        let lib = writer::library(&changed, &at, "uxtc_tt_n40C_1v20", &[], "header test").unwrap();
        let message = header_matches(&lib, &kit.header).unwrap_err();
        assert!(message.contains("slew_upper_threshold_pct_rise"), "{message}");
    }

    #[test]
    fn header_mismatch_in_either_direction() {
        let kit = header(&parse(&read_text(&case("kit_small.lib")).unwrap()).unwrap()).unwrap();
        let at = Point {
            name: "tt_025C_1v80".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
        };
        for delta in [-0.5, 0.5] {
            let mut changed = kit.clone();
            changed.input_threshold_pct_fall += delta;
            let lib = writer::library(&changed, &at, "x", &[], "").unwrap();
            let message = header_matches(&lib, &kit).unwrap_err();
            assert!(message.contains("input_threshold_pct_fall"), "{message}");
        }
        let mut changed = kit.clone();
        changed.time_unit = "1ps".into();
        let lib = writer::library(&changed, &at, "x", &[], "").unwrap();
        assert!(header_matches(&lib, &kit).unwrap_err().contains("time_unit"));

        let mut changed = kit.clone();
        changed.slew_derate_from_library = 0.5;
        let lib = writer::library(&changed, &at, "x", &[], "").unwrap();
        assert!(
            header_matches(&lib, &kit)
                .unwrap_err()
                .contains("slew_derate_from_library")
        );

        let mut lib = writer::library(&kit, &at, "x", &[], "").unwrap();
        lib.attributes.retain(|(n, _)| n != "current_unit");
        assert!(header_matches(&lib, &kit).unwrap_err().contains("current_unit"));

        // the slew limit either way
        for limit in [1.49, 1.51] {
            let mut changed = kit.clone();
            changed.default_max_transition = limit;
            let lib = writer::library(&changed, &at, "x", &[], "").unwrap();
            let message = header_matches(&lib, &kit).unwrap_err();
            assert!(message.contains("default_max_transition"), "{message}");
        }
    }

    #[test]
    fn reads_a_small_kit() {
        let kit = read(
            &case("kit_small.lib"),
            &case("kit_small.lef"),
            &cells(&["sky130_fd_sc_hd__inv_1"]),
        )
        .unwrap();
        assert_eq!(kit.header.slew_derate_from_library, 1.0);
        assert_eq!(kit.header.default_max_transition, 1.5);
        let (slews, loads) = &kit.grids["sky130_fd_sc_hd__inv_1"];
        assert_eq!(slews, &vec![0.01, 0.1, 1.5]);
        assert_eq!(loads, &vec![0.0005, 0.005, 0.05]);
        assert!((kit.areas["sky130_fd_sc_hd__inv_1"] - 1.38 * 2.72).abs() < 1e-12);
    }

    #[test]
    fn missing_kit_fails_naming_the_file() {
        let liberty = case("nokit/libs.ref/lib/nokit__tt_025C_1v80.lib");
        let message = read(&liberty, &case("kit_small.lef"), &cells(&["sky130_fd_sc_hd__inv_1"]))
            .unwrap_err()
            .to_string();
        assert!(message.contains("nokit__tt_025C_1v80.lib"), "{message}");

        let lef = case("nokit/libs.ref/lef/nokit.lef");
        let message = read(&case("kit_small.lib"), &lef, &cells(&["sky130_fd_sc_hd__inv_1"]))
            .unwrap_err()
            .to_string();
        assert!(message.contains("nokit.lef"), "{message}");
    }

    #[test]
    fn garbled_kit_fails_with_a_line_number() {
        let message = read(&case("garbled.lib"), &case("kit_small.lef"), &[])
            .unwrap_err()
            .to_string();
        assert!(message.contains("garbled.lib"), "{message}");
        assert!(message.contains("line 9:"), "{message}");
    }

    #[test]
    fn missing_cell_fails() {
        let message = read(
            &case("kit_small.lib"),
            &case("kit_small.lef"),
            &cells(&["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]),
        )
        .unwrap_err()
        .to_string();
        assert!(message.contains("kit_small.lib"), "{message}");
        assert!(message.contains("sky130_fd_sc_hd__nand2_1"), "{message}");
    }

    #[test]
    fn missing_macro_fails() {
        let message = read(
            &case("kit_small.lib"),
            &case("kit_small.lef"),
            &cells(&["sky130_fd_sc_hd__buf_2"]),
        )
        .unwrap_err()
        .to_string();
        assert!(message.contains("kit_small.lef"), "{message}");
        assert!(message.contains("sky130_fd_sc_hd__buf_2"), "{message}");
    }

    #[test]
    fn missing_header_field_fails() {
        let text = read_text(&case("kit_small.lib")).unwrap();
        let mut library = parse(&text).unwrap();
        library.attributes.retain(|(n, _)| n != "slew_lower_threshold_pct_fall");
        let message = header(&library).unwrap_err();
        assert!(message.contains("slew_lower_threshold_pct_fall"), "{message}");
    }

    #[test]
    fn a_slew_index_that_ends_off_the_slew_limit_fails() {
        let text = read_text(&case("kit_small.lib")).unwrap();
        let inv = cells(&["sky130_fd_sc_hd__inv_1"]);
        for limit in ["1.4999999", "1.5000001"] {
            let changed = text.replace(
                "default_max_transition : 1.5000000000;",
                &format!("default_max_transition : {limit};"),
            );
            assert_ne!(changed, text);
            let library = parse(&changed).unwrap();
            let message = from_library(&library, &case("kit_small.lib"), &case("kit_small.lef"), &inv)
                .unwrap_err()
                .to_string();
            assert!(
                message.contains("sky130_fd_sc_hd__inv_1 pin Y: the slew index ends at 1.5 ns"),
                "{message}"
            );
        }

        // an empty index
        assert!(slew_index_ends_at(&[], 1.5).unwrap_err().contains("empty"));
        assert!(slew_index_ends_at(&[0.01, 1.5], 1.5).is_ok());

        // no limit at all
        let mut library = parse(&text).unwrap();
        library.attributes.retain(|(n, _)| n != "default_max_transition");
        assert!(header(&library).unwrap_err().contains("default_max_transition"));
    }

    #[test]
    fn disagreeing_delay_grids_fail() {
        let message = output_grids(
            &parse(&read_text(&case("kit_small.lib")).unwrap()).unwrap(),
            "sky130_fd_sc_hd__buf_1",
        )
        .unwrap_err();
        assert!(message.contains("another grid"), "{message}");

        let message = read(
            &case("kit_small.lib"),
            &case("kit_small.lef"),
            &cells(&["sky130_fd_sc_hd__buf_1"]),
        )
        .unwrap_err()
        .to_string();
        assert!(message.contains("kit_small.lib"), "{message}");
        assert!(message.contains("another grid"), "{message}");
    }

    #[test]
    fn lef_size_must_be_a_number() {
        let text = "MACRO a\n  SIZE 1.0 BY 2.0 ;\nEND a\nMACRO b\n  SIZE x BY 2.0 ;\nEND b\n";
        let message = macro_sizes(text).unwrap_err();
        assert!(message.contains("line 5"), "{message}");
        let sizes = macro_sizes("MACRO a\n  SIZE 1.5 BY 2.0 ;\nEND a\n").unwrap();
        assert_eq!(sizes["a"], (1.5, 2.0));
    }
}
