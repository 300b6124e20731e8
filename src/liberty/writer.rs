use std::collections::BTreeSet;
use std::fmt::Write;

use super::parser::{Group, Value};
use crate::model::{Arc, CellModel, Header, Point, Table};

const INDENT: &str = "  ";

pub fn write_group(g: &Group) -> String {
    let mut out = String::new();
    write_into(&mut out, g, 0);
    out
}

fn write_into(out: &mut String, g: &Group, depth: usize) {
    let pad = INDENT.repeat(depth);
    let args: Vec<String> = g.args.iter().map(|a| quote(a)).collect();
    let _ = writeln!(out, "{pad}{} ({}) {{", g.kind, args.join(", "));
    for (name, value) in &g.attributes {
        match value {
            Value::Simple(text) => {
                let _ = writeln!(out, "{pad}{INDENT}{name} : {};", bare_or_quoted(text));
            }
            Value::Complex(items) => {
                let items: Vec<String> = items.iter().map(|a| bare_or_quoted(a)).collect();
                let one_line = items.join(", ");
                if items.len() > 1 && (name == "values" || one_line.len() > 100) {
                    let gap = format!(", \\\n{pad}{INDENT}{INDENT}{INDENT}");
                    let _ = writeln!(out, "{pad}{INDENT}{name} ({});", items.join(&gap));
                } else {
                    let _ = writeln!(out, "{pad}{INDENT}{name} ({one_line});");
                }
            }
        }
    }
    for child in &g.groups {
        write_into(out, child, depth + 1);
    }
    let _ = writeln!(out, "{pad}}}");
}

fn quote(text: &str) -> String {
    format!("\"{}\"", text.replace('\\', "\\\\").replace('"', "\\\""))
}

fn bare_or_quoted(text: &str) -> String {
    if looks_numeric(text) {
        text.to_string()
    } else {
        quote(text)
    }
}

fn looks_numeric(text: &str) -> bool {
    let starts_well = text
        .chars()
        .next()
        .is_some_and(|c| c.is_ascii_digit() || matches!(c, '-' | '+' | '.'));
    starts_well
        && text
            .chars()
            .all(|c| c.is_ascii_digit() || matches!(c, '-' | '+' | '.' | 'e' | 'E'))
        && text.parse::<f64>().is_ok()
}

/// Eight significant digits in plain decimal notation, so that a written
/// value stays within a relative 1e-7 of the measured one.
fn number(value: f64) -> String {
    if !value.is_finite() {
        return format!("{value}");
    }
    if value == 0.0 {
        return "0.0000000".to_string();
    }
    let exponent = value.abs().log10().floor() as i32;
    let decimals = (7 - exponent).clamp(1, 40) as usize;
    format!("{value:.decimals$}")
}

fn list(values: &[f64]) -> String {
    values.iter().map(|&v| number(v)).collect::<Vec<_>>().join(", ")
}

fn placeholder_index(count: usize) -> String {
    (1..=count).map(|k| k.to_string()).collect::<Vec<_>>().join(", ")
}

fn delay_template(rows: usize, columns: usize) -> String {
    format!("del_1_{rows}_{columns}")
}

fn power_template(rows: usize, columns: usize) -> String {
    format!("power_outputs_{rows}_{columns}")
}

fn input_power_template(rows: usize) -> String {
    format!("power_inputs_{rows}")
}

fn table_group(kind: &str, template: &str, table: &Table) -> Group {
    let mut g = Group::new(kind, &[template]);
    g.push_complex("index_1", [list(&table.index_1)]);
    g.push_complex("index_2", [list(&table.index_2)]);
    g.push_complex("values", table.values.iter().map(|row| list(row)));
    g
}

/// A table over the input slew alone, whose values are one quoted list.
fn slew_table_group(kind: &str, template: &str, table: &Table) -> Group {
    let mut g = Group::new(kind, &[template]);
    g.push_complex("index_1", [list(&table.index_1)]);
    let values: Vec<f64> = table.values.iter().map(|row| row[0]).collect();
    g.push_complex("values", [list(&values)]);
    g
}

fn arc_tables(arc: &Arc) -> [&Table; 4] {
    [
        &arc.cell_rise,
        &arc.rise_transition,
        &arc.cell_fall,
        &arc.fall_transition,
    ]
}

/// Every number that a library would carry must be finite, so that no NaN or infinity
/// reaches a written file as text.
fn check_numbers(header: &Header, point: &Point, cells: &[CellModel]) -> Result<(), String> {
    let finite = |place: String, value: f64| {
        if value.is_finite() {
            Ok(())
        } else {
            Err(format!("{place} is {value}"))
        }
    };
    let thresholds = [
        header.capacitive_load_unit.0,
        header.input_threshold_pct_rise,
        header.input_threshold_pct_fall,
        header.output_threshold_pct_rise,
        header.output_threshold_pct_fall,
        header.slew_lower_threshold_pct_rise,
        header.slew_lower_threshold_pct_fall,
        header.slew_upper_threshold_pct_rise,
        header.slew_upper_threshold_pct_fall,
        header.slew_derate_from_library,
        header.default_max_transition,
    ];
    for value in thresholds {
        finite("a header value".to_string(), value)?;
    }
    finite(format!("the supply of {}", point.name), point.vdd)?;
    finite(format!("the temperature of {}", point.name), point.temp)?;
    for cell in cells {
        let name = &cell.name;
        finite(format!("cell {name}: area"), cell.area)?;
        finite(format!("cell {name}: cell_leakage_power"), cell.cell_leakage_power()?)?;
        for state in &cell.leakage {
            finite(format!("cell {name}: leakage_power when {}", state.when), state.value)?;
        }
        for pin in &cell.inputs {
            finite(
                format!("cell {name} pin {}: rise_capacitance", pin.name),
                pin.rise_capacitance,
            )?;
            finite(
                format!("cell {name} pin {}: fall_capacitance", pin.name),
                pin.fall_capacitance,
            )?;
            for power in &pin.internal_power {
                for (kind, table) in [("rise_power", &power.rise_power), ("fall_power", &power.fall_power)] {
                    table
                        .check()
                        .map_err(|e| format!("cell {name} pin {} when {} {kind}: {e}", pin.name, power.when))?;
                }
            }
        }
        for pin in &cell.outputs {
            finite(
                format!("cell {name} pin {}: max_capacitance", pin.name),
                pin.max_capacitance,
            )?;
            for arc in &pin.arcs {
                let kinds = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];
                for (kind, table) in kinds.into_iter().zip(arc_tables(arc)) {
                    table.check().map_err(|e| {
                        format!(
                            "cell {name} pin {} related pin {} ({}) {kind}: {e}",
                            pin.name,
                            arc.related_pin,
                            arc.sense.liberty_name()
                        )
                    })?;
                }
            }
            for power in &pin.internal_power {
                for (kind, table) in [("rise_power", &power.rise_power), ("fall_power", &power.fall_power)] {
                    table.check().map_err(|e| {
                        format!(
                            "cell {name} pin {} internal_power of {} {kind}: {e}",
                            pin.name, power.related_pin
                        )
                    })?;
                }
            }
        }
    }
    Ok(())
}

pub fn library(
    header: &Header,
    point: &Point,
    library_name: &str,
    cells: &[CellModel],
    comment: &str,
) -> Result<Group, String> {
    check_numbers(header, point, cells)?;
    let mut lib = Group::new("library", &[library_name]);

    // Units and thresholds
    lib.push_complex("technology", ["cmos"]);
    lib.push_simple("delay_model", "table_lookup");
    lib.push_simple("time_unit", &header.time_unit);
    lib.push_simple("voltage_unit", &header.voltage_unit);
    lib.push_simple("current_unit", &header.current_unit);
    lib.push_simple("leakage_power_unit", &header.leakage_power_unit);
    lib.push_simple("pulling_resistance_unit", &header.pulling_resistance_unit);
    lib.push_complex(
        "capacitive_load_unit",
        [
            number(header.capacitive_load_unit.0),
            header.capacitive_load_unit.1.clone(),
        ],
    );
    let thresholds = [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", header.slew_derate_from_library),
    ];
    for (name, value) in thresholds {
        lib.push_simple(name, number(value));
    }
    lib.push_simple("default_max_transition", number(header.default_max_transition));

    // Operating point
    lib.push_simple("nom_process", number(1.0));
    lib.push_simple("nom_voltage", number(point.vdd));
    lib.push_simple("nom_temperature", number(point.temp));
    let mut conditions = Group::new("operating_conditions", &[&point.name]);
    conditions.push_simple("voltage", number(point.vdd));
    conditions.push_simple("process", number(1.0));
    conditions.push_simple("temperature", number(point.temp));
    lib.groups.push(conditions);
    lib.push_simple("default_operating_conditions", &point.name);
    for (supply, volts) in [("VPWR", point.vdd), ("VPB", point.vdd), ("VGND", 0.0), ("VNB", 0.0)] {
        lib.push_complex("voltage_map", [supply.to_string(), number(volts)]);
    }
    lib.push_simple("comment", comment);

    // Templates per grid size
    let mut sizes = BTreeSet::new();
    let mut power_sizes = BTreeSet::new();
    for cell in cells {
        for pin in &cell.outputs {
            for arc in &pin.arcs {
                for table in arc_tables(arc) {
                    sizes.insert((table.rows(), table.columns()));
                }
            }
            for power in &pin.internal_power {
                for table in [&power.rise_power, &power.fall_power] {
                    power_sizes.insert((table.rows(), table.columns()));
                }
            }
        }
    }
    for &(rows, columns) in &sizes {
        let mut delay = Group::new("lu_table_template", &[&delay_template(rows, columns)]);
        delay.push_simple("variable_1", "input_net_transition");
        delay.push_simple("variable_2", "total_output_net_capacitance");
        delay.push_complex("index_1", [placeholder_index(rows)]);
        delay.push_complex("index_2", [placeholder_index(columns)]);
        lib.groups.push(delay);
    }
    let mut slew_sizes = BTreeSet::new();
    for cell in cells {
        for pin in &cell.inputs {
            for power in &pin.internal_power {
                slew_sizes.insert(power.rise_power.rows());
                slew_sizes.insert(power.fall_power.rows());
            }
        }
    }
    for &rows in &slew_sizes {
        let mut power = Group::new("power_lut_template", &[&input_power_template(rows)]);
        power.push_simple("variable_1", "input_transition_time");
        power.push_complex("index_1", [placeholder_index(rows)]);
        lib.groups.push(power);
    }
    for &(rows, columns) in &power_sizes {
        let mut power = Group::new("power_lut_template", &[&power_template(rows, columns)]);
        power.push_simple("variable_1", "input_transition_time");
        power.push_simple("variable_2", "total_output_net_capacitance");
        power.push_complex("index_1", [placeholder_index(rows)]);
        power.push_complex("index_2", [placeholder_index(columns)]);
        lib.groups.push(power);
    }

    // Cell groups
    for cell in cells {
        lib.groups.push(cell_group(cell, header.default_max_transition)?);
    }
    Ok(lib)
}

/// Every pin carries the kit's slew limit, as the kit's pins do, so that OpenSTA checks the
/// slews that would leave the tables.
fn cell_group(cell: &CellModel, max_transition: f64) -> Result<Group, String> {
    // Area and leakage
    let mut g = Group::new("cell", &[&cell.name]);
    g.push_simple("area", number(cell.area));
    g.push_simple("cell_leakage_power", number(cell.cell_leakage_power()?));
    for state in &cell.leakage {
        let mut leakage = Group::new("leakage_power", &[]);
        leakage.push_simple("when", &state.when);
        leakage.push_simple("value", number(state.value));
        g.groups.push(leakage);
    }

    // Supply pins
    let supplies = [
        ("VPWR", "primary_power", Some("VPB")),
        ("VGND", "primary_ground", Some("VNB")),
        ("VPB", "nwell", None),
        ("VNB", "pwell", None),
    ];
    for (name, kind, bias) in supplies {
        let mut pg = Group::new("pg_pin", &[name]);
        pg.push_simple("pg_type", kind);
        match bias {
            Some(bias) => pg.push_simple("related_bias_pin", bias),
            None => pg.push_simple("physical_connection", "device_layer"),
        }
        pg.push_simple("voltage_name", name);
        g.groups.push(pg);
    }

    // Input pins with still edges
    for input in &cell.inputs {
        let mut pin = Group::new("pin", &[&input.name]);
        pin.push_simple("direction", "input");
        pin.push_simple("capacitance", number(input.capacitance()));
        pin.push_simple("rise_capacitance", number(input.rise_capacitance));
        pin.push_simple("fall_capacitance", number(input.fall_capacitance));
        pin.push_simple("max_transition", number(max_transition));
        pin.push_simple("related_power_pin", "VPWR");
        pin.push_simple("related_ground_pin", "VGND");
        for still in &input.internal_power {
            let mut power = Group::new("internal_power", &[]);
            power.push_simple("when", &still.when);
            for (kind, table) in [("rise_power", &still.rise_power), ("fall_power", &still.fall_power)] {
                power
                    .groups
                    .push(slew_table_group(kind, &input_power_template(table.rows()), table));
            }
            pin.groups.push(power);
        }
        g.groups.push(pin);
    }

    // Output pins and arcs
    for output in &cell.outputs {
        let mut pin = Group::new("pin", &[&output.name]);
        pin.push_simple("direction", "output");
        pin.push_simple("function", &output.function);
        pin.push_simple("max_capacitance", number(output.max_capacitance));
        pin.push_simple("max_transition", number(max_transition));
        pin.push_simple("related_power_pin", "VPWR");
        pin.push_simple("related_ground_pin", "VGND");
        for arc in &output.arcs {
            let mut timing = Group::new("timing", &[]);
            timing.push_simple("related_pin", &arc.related_pin);
            timing.push_simple("timing_sense", arc.sense.liberty_name());
            timing.push_simple("timing_type", "combinational");
            if let Some(condition) = &arc.condition {
                timing.push_simple("when", &condition.when);
                timing.push_simple("sdf_cond", &condition.sdf_cond);
            }
            for (kind, table) in [
                ("cell_rise", &arc.cell_rise),
                ("rise_transition", &arc.rise_transition),
                ("cell_fall", &arc.cell_fall),
                ("fall_transition", &arc.fall_transition),
            ] {
                let template = delay_template(table.rows(), table.columns());
                timing.groups.push(table_group(kind, &template, table));
            }
            pin.groups.push(timing);
        }
        for energy in &output.internal_power {
            let mut power = Group::new("internal_power", &[]);
            power.push_simple("related_pin", &energy.related_pin);
            for (kind, table) in [("rise_power", &energy.rise_power), ("fall_power", &energy.fall_power)] {
                let template = power_template(table.rows(), table.columns());
                power.groups.push(table_group(kind, &template, table));
            }
            pin.groups.push(power);
        }
        g.groups.push(pin);
    }
    Ok(g)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::fixtures::{header, inverter, mux, point, written};
    use crate::liberty::parser::parse;

    #[test]
    fn numbers_keep_eight_digits() {
        assert_eq!(number(0.0), "0.0000000");
        assert_eq!(number(-0.0), "0.0000000");
        assert_eq!(number(1.0), "1.0000000");
        assert_eq!(number(-40.0), "-40.000000");
        assert_eq!(number(0.0036723), "0.0036723000");
        assert_eq!(number(5.0048), "5.0048000");
        for &value in &[
            1.234_567_89e-9,
            -3.141_592_653_5e-5,
            0.029_236_612_345,
            9.999_999_99e-3,
            0.999_999_999,
            123_456.789_01,
            2.718_281_828e8,
        ] {
            let back: f64 = number(value).parse().unwrap();
            assert!(
                ((back - value) / value).abs() < 1e-7,
                "{value} written as {}",
                number(value)
            );
        }
    }

    #[test]
    fn generic_tree_round_trip() {
        let text = "library (x) {\n  a : 1.50;\n  b : \"two words\";\n  values (\"1, 2\", \"3, 4\");\n  c (\"1, 2\", \"3, 4\");\n  d (cmos);\n  cell (\"y\") {\n    leakage_power () {\n      value : 0.1;\n    }\n  }\n}\n";
        let tree = parse(text).unwrap();
        let written = write_group(&tree);
        assert_eq!(parse(&written).unwrap(), tree);
        assert!(written.contains("  a : 1.50;\n"));
        assert!(written.contains("  b : \"two words\";\n"));
        assert!(written.contains("  values (\"1, 2\", \\\n      \"3, 4\");\n"));
        assert!(written.contains("  c (\"1, 2\", \"3, 4\");\n"));
        assert!(written.contains("    leakage_power () {\n"));
    }

    #[test]
    fn header_and_point_are_written() {
        let at = point("tt_n40C_1v20", 1.2, -40.0);
        let lib = written(&[inverter()], &at);
        assert_eq!(lib.complex("technology").unwrap(), &["cmos"]);
        assert_eq!(lib.simple("delay_model"), Some("table_lookup"));
        assert_eq!(lib.simple("time_unit"), Some("1ns"));
        assert_eq!(lib.simple("leakage_power_unit"), Some("1nW"));
        assert_eq!(lib.complex("capacitive_load_unit").unwrap(), &["1.0000000", "pf"]);
        assert_eq!(lib.number("slew_upper_threshold_pct_fall").unwrap(), 80.0);
        assert_eq!(lib.number("slew_derate_from_library").unwrap(), 1.0);
        assert_eq!(lib.number("nom_voltage").unwrap(), 1.2);
        assert_eq!(lib.number("nom_temperature").unwrap(), -40.0);
        assert_eq!(lib.simple("default_operating_conditions"), Some("tt_n40C_1v20"));
        assert_eq!(lib.simple("comment"), Some("test library"));
        let conditions = lib.find("operating_conditions", "tt_n40C_1v20").unwrap();
        assert_eq!(conditions.number("voltage").unwrap(), 1.2);
        assert_eq!(conditions.number("process").unwrap(), 1.0);
        assert_eq!(conditions.number("temperature").unwrap(), -40.0);
        let maps: Vec<&Value> = lib
            .attributes
            .iter()
            .filter(|(n, _)| n == "voltage_map")
            .map(|(_, v)| v)
            .collect();
        let expected: Vec<Value> = [
            ("VPWR", "1.2000000"),
            ("VPB", "1.2000000"),
            ("VGND", "0.0000000"),
            ("VNB", "0.0000000"),
        ]
        .iter()
        .map(|(a, b)| Value::Complex(vec![a.to_string(), b.to_string()]))
        .collect();
        assert_eq!(maps, expected.iter().collect::<Vec<_>>());

        let cell = lib.find("cell", "sky130_fd_sc_hd__inv_1").unwrap();
        assert_eq!(cell.number("cell_leakage_power").unwrap(), 0.0014);
        let vpwr = cell.find("pg_pin", "VPWR").unwrap();
        assert_eq!(vpwr.simple("pg_type"), Some("primary_power"));
        assert_eq!(vpwr.simple("related_bias_pin"), Some("VPB"));
        assert_eq!(cell.find("pg_pin", "VNB").unwrap().simple("pg_type"), Some("pwell"));
        let a = cell.find("pin", "A").unwrap();
        assert_eq!(a.number("capacitance").unwrap(), 0.0023);
        assert_eq!(a.simple("related_ground_pin"), Some("VGND"));
        let timing = cell.find("pin", "Y").unwrap().groups_of("timing").next().unwrap();
        assert_eq!(timing.simple("timing_type"), Some("combinational"));
        assert_eq!(timing.simple("timing_sense"), Some("negative_unate"));
        assert!(timing.find("cell_rise", "del_1_7_7").is_some());
    }

    #[test]
    fn one_template_per_grid_size() {
        let lib = written(&[mux(), inverter()], &point("tt_025C_1v80", 1.8, 25.0));
        let delay: Vec<&str> = lib.groups_of("lu_table_template").filter_map(Group::name).collect();
        assert_eq!(delay, vec!["del_1_7_7", "del_1_7_8", "del_1_8_7"]);
        let power: Vec<&str> = lib.groups_of("power_lut_template").filter_map(Group::name).collect();
        assert_eq!(power, vec!["power_inputs_7", "power_outputs_7_7", "power_outputs_8_7"]);
        let slew_only = lib.find("power_lut_template", "power_inputs_7").unwrap();
        assert_eq!(slew_only.simple("variable_1"), Some("input_transition_time"));
        assert_eq!(slew_only.simple("variable_2"), None);
        let template = lib.find("lu_table_template", "del_1_8_7").unwrap();
        assert_eq!(template.simple("variable_1"), Some("input_net_transition"));
        assert_eq!(template.simple("variable_2"), Some("total_output_net_capacitance"));
        assert_eq!(template.complex("index_1").unwrap(), &["1, 2, 3, 4, 5, 6, 7, 8"]);

        let x = lib
            .find("cell", "sky130_fd_sc_hd__mux2_2")
            .unwrap()
            .find("pin", "X")
            .unwrap();
        let timing: Vec<&Group> = x.groups_of("timing").collect();
        assert_eq!(timing.len(), 4);
        assert!(timing[1].find("cell_rise", "del_1_8_7").is_some());
        assert!(timing[2].find("cell_rise", "del_1_7_8").is_some());
        assert!(timing[2].find("fall_transition", "del_1_7_7").is_some());
        // one internal_power group for each related pin, both senses of S in one
        let related: Vec<&str> = x
            .groups_of("internal_power")
            .filter_map(|g| g.simple("related_pin"))
            .collect();
        assert_eq!(related, vec!["A0", "A1", "S"]);
    }

    #[test]
    fn only_the_two_groups_of_the_select_arc_carry_a_condition() {
        let lib = written(&[mux()], &point("tt_025C_1v80", 1.8, 25.0));
        let x = lib
            .find("cell", "sky130_fd_sc_hd__mux2_2")
            .unwrap()
            .find("pin", "X")
            .unwrap();
        let conditions: Vec<(&str, &str, Option<&str>, Option<&str>)> = x
            .groups_of("timing")
            .map(|g| {
                (
                    g.simple("related_pin").unwrap(),
                    g.simple("timing_sense").unwrap(),
                    g.simple("when"),
                    g.simple("sdf_cond"),
                )
            })
            .collect();
        assert_eq!(
            conditions,
            vec![
                ("A0", "positive_unate", None, None),
                ("A1", "positive_unate", None, None),
                ("S", "positive_unate", Some("!A0&A1"), Some("A0 == 1'b0 && A1 == 1'b1")),
                ("S", "negative_unate", Some("A0&!A1"), Some("A0 == 1'b1 && A1 == 1'b0")),
            ]
        );
    }

    #[test]
    fn still_edges_are_written_on_the_input_pin_with_when() {
        let lib = written(&[mux()], &point("tt_025C_1v80", 1.8, 25.0));
        let s = lib
            .find("cell", "sky130_fd_sc_hd__mux2_2")
            .unwrap()
            .find("pin", "S")
            .unwrap();
        let powers: Vec<&Group> = s.groups_of("internal_power").collect();
        assert_eq!(powers.len(), 2);
        assert_eq!(powers[0].simple("when"), Some("!A0&!A1"));
        assert_eq!(powers[1].simple("when"), Some("A0&A1"));
        assert_eq!(powers[0].simple("related_pin"), None);
        let rise = powers[1].find("rise_power", "power_inputs_7").unwrap();
        assert!(rise.complex("index_2").is_none());
        assert_eq!(rise.complex("values").unwrap().len(), 1);
        let fall = Table::from_group(powers[1].find("fall_power", "power_inputs_7").unwrap()).unwrap();
        assert_eq!(fall.values[0][0], 0.0202);
    }

    #[test]
    fn a_value_that_is_not_finite_is_never_written() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let mut cell = inverter();
        cell.outputs[0].arcs[0].rise_transition.values[0][1] = f64::NAN;
        let message = library(&header(), &at, "x", &[cell], "").unwrap_err();
        assert!(message.contains("sky130_fd_sc_hd__inv_1"), "{message}");
        assert!(
            message.contains("related pin A (negative_unate) rise_transition"),
            "{message}"
        );

        let mut cell = mux();
        cell.inputs[2].internal_power[1].fall_power.values[3][0] = f64::NEG_INFINITY;
        let message = library(&header(), &at, "x", &[cell], "").unwrap_err();
        assert!(message.contains("pin S when A0&A1 fall_power"), "{message}");

        let mut cell = inverter();
        cell.area = f64::INFINITY;
        assert!(library(&header(), &at, "x", &[cell], "").unwrap_err().contains("area"));

        let cold = point("tt_nan", 1.8, f64::NAN);
        assert!(library(&header(), &cold, "x", &[inverter()], "").is_err());

        let mut cell = inverter();
        cell.leakage.clear();
        assert!(
            library(&header(), &at, "x", &[cell], "")
                .unwrap_err()
                .contains("leakage")
        );
    }
}
