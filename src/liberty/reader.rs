use crate::function;
use crate::model::{
    Arc, CellModel, Condition, Header, InputPin, InputPower, LeakageState, OutputPin, OutputPower, Sense, Table,
};

use super::parser::{Group, parse};

pub fn cells_from_library(lib: &Group) -> Result<Vec<CellModel>, String> {
    lib.groups_of("cell").map(cell_from_group).collect()
}

// A value written with eight significant digits and read back, or a mean of such values
const WRITTEN_PRECISION: f64 = 2e-7;

fn within_written_precision(a: f64, b: f64) -> bool {
    (a - b).abs() <= WRITTEN_PRECISION * a.abs().max(b.abs())
}

pub fn read_back(text: &str, header: &Header, cells: &[CellModel]) -> Result<(), String> {
    // Syntax and header
    let read = parse(text).map_err(|e| format!("the written library does not read back: {e}"))?;
    crate::kit::header_matches(&read, header).map_err(|e| format!("the written header differs from the kit's: {e}"))?;
    slew_limits(&read, header.default_max_transition)?;

    // Cells in written order
    let back = cells_from_library(&read).map_err(|e| format!("the written library reads back wrong: {e}"))?;
    if back.len() != cells.len() {
        return Err(format!(
            "the written library reads back {} cells of {}",
            back.len(),
            cells.len()
        ));
    }
    cells
        .iter()
        .zip(&back)
        .try_for_each(|(written, read)| compare_cells(written, read))
}

/// Every signal pin carries the header's slew limit
fn slew_limits(library: &Group, limit: f64) -> Result<(), String> {
    for cell in library.groups_of("cell") {
        for pin in cell.groups_of("pin") {
            let place = format!("cell {} pin {}", cell.name().unwrap_or("?"), pin.name().unwrap_or("?"));
            let found = pin
                .number("max_transition")
                .map_err(|e| format!("the written library reads back wrong: {place}: {e}"))?;
            if (found - limit).abs() > 1e-9 * limit.abs() {
                return Err(format!(
                    "{place} has a max_transition of {found} ns against the kit's {limit} ns"
                ));
            }
        }
    }
    Ok(())
}

/// Holds a cell read back from a written file to the model that was written: the same
/// groups, names and index sizes, and every number within the written precision.
pub fn compare_cells(written: &CellModel, read: &CellModel) -> Result<(), String> {
    let to_value = |cell: &CellModel| serde_json::to_value(cell).map_err(|e| e.to_string());
    compare_values(&to_value(written)?, &to_value(read)?, &written.name)
}

fn compare_values(written: &serde_json::Value, read: &serde_json::Value, place: &str) -> Result<(), String> {
    use serde_json::Value as Json;
    match (written, read) {
        (Json::Number(x), Json::Number(y)) => {
            let (Some(a), Some(b)) = (x.as_f64(), y.as_f64()) else {
                return Err(format!(
                    "{place} was written as {x} and reads back as {y}, not both numbers"
                ));
            };
            if within_written_precision(a, b) {
                Ok(())
            } else {
                Err(format!("{place} was written as {a} and reads back as {b}"))
            }
        }
        (Json::Array(a), Json::Array(b)) if a.len() == b.len() => a
            .iter()
            .zip(b)
            .enumerate()
            .try_for_each(|(k, (x, y))| compare_values(x, y, &format!("{place}[{k}]"))),
        (Json::Object(a), Json::Object(b)) if a.len() == b.len() => a.iter().try_for_each(|(key, x)| {
            let y = b.get(key).ok_or_else(|| format!("{place}.{key} does not read back"))?;
            compare_values(x, y, &format!("{place}.{key}"))
        }),
        _ if written == read => Ok(()),
        _ => Err(format!("{place} was written as {written} and reads back as {read}")),
    }
}

fn cell_from_group(g: &Group) -> Result<CellModel, String> {
    let name = g
        .name()
        .ok_or_else(|| "cell group without a name".to_string())?
        .to_string();
    let area = g.number("area")?;
    let total_leakage = g.number("cell_leakage_power")?;

    // Leakage states
    let mut leakage = Vec::new();
    for state in g.groups_of("leakage_power") {
        let when = state
            .simple("when")
            .ok_or_else(|| format!("cell {name}: leakage_power without `when`"))?;
        let value = state.number("value").map_err(|e| format!("cell {name}: {e}"))?;
        leakage.push(LeakageState {
            when: when.to_string(),
            value,
        });
    }

    // Signal pins
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in g.groups_of("pin") {
        let pin_name = pin.name().ok_or_else(|| format!("cell {name}: pin without a name"))?;
        let context = |e: String| format!("cell {name}: {e}");
        match pin.simple("direction") {
            Some("input") => {
                let input = InputPin {
                    name: pin_name.to_string(),
                    rise_capacitance: pin.number("rise_capacitance").map_err(context)?,
                    fall_capacitance: pin.number("fall_capacitance").map_err(context)?,
                    internal_power: input_power_from_group(pin).map_err(context)?,
                };
                let capacitance = pin.number("capacitance").map_err(context)?;
                if !within_written_precision(capacitance, input.capacitance()) {
                    return Err(format!(
                        "cell {name}: pin {pin_name} has capacitance {capacitance}, not the mean of {} and {}",
                        input.rise_capacitance, input.fall_capacitance
                    ));
                }
                inputs.push(input);
            }
            Some("output") => outputs.push(output_from_group(pin).map_err(context)?),
            other => {
                return Err(format!("cell {name}: pin {pin_name} has direction {other:?}"));
            }
        }
    }

    let cell = CellModel {
        name,
        area,
        leakage,
        inputs,
        outputs,
    };

    // Conditions of the timing groups
    check_conditions(&cell)?;

    // Total leakage against its states
    let mean = cell.cell_leakage_power()?;
    if !within_written_precision(total_leakage, mean) {
        return Err(format!(
            "cell {}: cell_leakage_power {total_leakage} is not the mean {mean} of its states",
            cell.name
        ));
    }
    Ok(cell)
}

/// A timing group named in messages
pub(crate) fn arc_place(cell: &CellModel, output: &OutputPin, arc: &Arc) -> String {
    format!(
        "cell {}: pin ({}), related pin {} ({})",
        cell.name,
        output.name,
        arc.related_pin,
        arc.sense.liberty_name()
    )
}

/// Both timing groups of an arc whose output moves either way carry a condition, and a
/// unate arc carries none, since only a condition keeps the two senses apart in SDF.
fn check_conditions(cell: &CellModel) -> Result<(), String> {
    let inputs: Vec<String> = cell.inputs.iter().map(|pin| pin.name.clone()).collect();
    for output in &cell.outputs {
        for arc in &output.arcs {
            let place = arc_place(cell, output, arc);
            let non_unate = output
                .arcs
                .iter()
                .any(|other| other.related_pin == arc.related_pin && other.sense != arc.sense);
            match (&arc.condition, non_unate) {
                (None, false) => {}
                (None, true) => {
                    return Err(format!(
                        "{place}: a group of a non-unate arc without `when` and `sdf_cond`"
                    ));
                }
                (Some(condition), false) => {
                    return Err(format!("{place}: `when` \"{}\" on a unate arc", condition.when));
                }
                (Some(condition), true) => {
                    function::condition_states(condition, &inputs, &arc.related_pin)
                        .map_err(|e| format!("{place}: {e}"))?;
                }
            }
        }
    }
    Ok(())
}

fn input_power_from_group(pin: &Group) -> Result<Vec<InputPower>, String> {
    let label = pin.label();
    let mut powers = Vec::new();
    for power in pin.groups_of("internal_power") {
        let when = power
            .simple("when")
            .ok_or_else(|| format!("{label}: internal_power without `when`"))?;
        let table = |kind: &str| -> Result<Table, String> {
            let mut found = power.groups_of(kind);
            let group = found.next().ok_or_else(|| format!("{label} when {when}: no {kind}"))?;
            if found.next().is_some() {
                return Err(format!("{label} when {when}: more than one {kind}"));
            }
            let table = Table::from_group(group).map_err(|e| format!("{label} when {when}: {e}"))?;
            if !table.index_2.is_empty() {
                return Err(format!("{label} when {when}: {kind} has a second index"));
            }
            Ok(table)
        };
        powers.push(InputPower {
            when: when.to_string(),
            rise_power: table("rise_power")?,
            fall_power: table("fall_power")?,
        });
    }
    Ok(powers)
}

fn output_from_group(pin: &Group) -> Result<OutputPin, String> {
    let label = pin.label();
    let function = pin
        .simple("function")
        .ok_or_else(|| format!("{label} has no function"))?;
    let max_capacitance = pin.number("max_capacitance")?;

    let one_table = |g: &Group, kind: &str, context: &str| -> Result<Table, String> {
        let mut found = g.groups_of(kind);
        let group = found.next().ok_or_else(|| format!("{context}: no {kind}"))?;
        if found.next().is_some() {
            return Err(format!("{context}: more than one {kind}"));
        }
        Table::from_group(group).map_err(|e| format!("{context}: {e}"))
    };

    // Timing arcs
    let mut arcs = Vec::new();
    for timing in pin.groups_of("timing") {
        let related = timing
            .simple("related_pin")
            .ok_or_else(|| format!("{label}: timing without related_pin"))?;
        let sense = match timing.simple("timing_sense") {
            Some("positive_unate") => Sense::PositiveUnate,
            Some("negative_unate") => Sense::NegativeUnate,
            other => return Err(format!("{label}, related pin {related}: timing_sense {other:?}")),
        };
        let context = format!("{label}, related pin {related} ({})", sense.liberty_name());
        let condition = match (timing.simple("when"), timing.simple("sdf_cond")) {
            (Some(when), Some(sdf_cond)) => Some(Condition {
                when: when.to_string(),
                sdf_cond: sdf_cond.to_string(),
            }),
            (None, None) => None,
            (Some(_), None) => return Err(format!("{context}: `when` without `sdf_cond`")),
            (None, Some(_)) => return Err(format!("{context}: `sdf_cond` without `when`")),
        };
        arcs.push(Arc {
            related_pin: related.to_string(),
            sense,
            condition,
            cell_rise: one_table(timing, "cell_rise", &context)?,
            rise_transition: one_table(timing, "rise_transition", &context)?,
            cell_fall: one_table(timing, "cell_fall", &context)?,
            fall_transition: one_table(timing, "fall_transition", &context)?,
        });
    }

    // Internal power per related pin
    let mut internal_power = Vec::new();
    for power in pin.groups_of("internal_power") {
        let related = power
            .simple("related_pin")
            .ok_or_else(|| format!("{label}: internal_power without related_pin"))?;
        let context = format!("{label}, internal_power of {related}");
        if internal_power.iter().any(|p: &OutputPower| p.related_pin == related) {
            return Err(format!("{context}: more than one group"));
        }
        if !arcs.iter().any(|a| a.related_pin == related) {
            return Err(format!("{context}: no timing group"));
        }
        internal_power.push(OutputPower {
            related_pin: related.to_string(),
            rise_power: one_table(power, "rise_power", &context)?,
            fall_power: one_table(power, "fall_power", &context)?,
        });
    }

    // Energy for every arc
    for arc in &arcs {
        if !internal_power.iter().any(|p| p.related_pin == arc.related_pin) {
            return Err(format!("{label}, related pin {}: no internal_power", arc.related_pin));
        }
    }

    Ok(OutputPin {
        name: pin.name().unwrap_or_default().to_string(),
        function: function.to_string(),
        max_capacitance,
        arcs,
        internal_power,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::fixtures::{header, inverter, mux, point, sum_only, written};
    use crate::liberty::{library, write_group};

    #[test]
    fn reading_back_rejects_a_still_table_without_when_or_with_two_axes() {
        let mut lib = written(&[mux()], &point("tt_025C_1v80", 1.8, 25.0));
        let cell = lib.groups.iter_mut().find(|g| g.kind == "cell").unwrap();
        let pin = cell.groups.iter_mut().find(|g| g.name() == Some("S")).unwrap();
        let power = pin.groups.iter_mut().find(|g| g.kind == "internal_power").unwrap();
        power.attributes.retain(|(name, _)| name != "when");
        assert!(cells_from_library(&lib).unwrap_err().contains("without `when`"));

        let mut lib = written(&[mux()], &point("tt_025C_1v80", 1.8, 25.0));
        let two_axes = lib
            .find("cell", "sky130_fd_sc_hd__mux2_2")
            .and_then(|cell| cell.find("pin", "X"))
            .and_then(|pin| pin.groups_of("internal_power").next())
            .and_then(|power| power.find("rise_power", "power_outputs_7_7"))
            .unwrap()
            .clone();
        let cell = lib.groups.iter_mut().find(|g| g.kind == "cell").unwrap();
        let pin = cell.groups.iter_mut().find(|g| g.name() == Some("A0")).unwrap();
        let power = pin.groups.iter_mut().find(|g| g.kind == "internal_power").unwrap();
        let rise = power.groups.iter_mut().find(|g| g.kind == "rise_power").unwrap();
        *rise = two_axes;
        assert!(cells_from_library(&lib).unwrap_err().contains("second index"));
    }

    #[test]
    fn written_cells_read_back_equal() {
        let cells = vec![mux(), inverter()];
        let lib = written(&cells, &point("tt_125C_1v80", 1.8, 125.0));
        assert_eq!(cells_from_library(&lib).unwrap(), cells);
    }

    #[test]
    fn measured_values_read_back_within_eight_digits() {
        let mut cell = inverter();
        let jitter = |t: &mut Table| {
            for (i, row) in t.values.iter_mut().enumerate() {
                for (j, v) in row.iter_mut().enumerate() {
                    *v *= 1.0 + 1.234_567e-3 * ((i * 7 + j) as f64).sin();
                }
            }
        };
        for arc in &mut cell.outputs[0].arcs {
            jitter(&mut arc.cell_rise);
        }
        for power in &mut cell.outputs[0].internal_power {
            jitter(&mut power.fall_power);
        }
        cell.leakage[0].value = 1.0 / 3.0e4;
        cell.inputs[0].rise_capacitance = 2.0 / 7.0e3;

        let at = point("tt_025C_1v80", 1.8, 25.0);
        let lib = written(std::slice::from_ref(&cell), &at);
        let back = cells_from_library(&lib).unwrap().remove(0);
        let near = |a: f64, b: f64| ((a - b) / a).abs() < 1e-7;
        assert!(near(back.leakage[0].value, cell.leakage[0].value));
        assert!(near(back.inputs[0].rise_capacitance, cell.inputs[0].rise_capacitance));
        let (ours, theirs) = (&back.outputs[0].arcs[0], &cell.outputs[0].arcs[0]);
        for (a, b) in ours
            .cell_rise
            .values
            .iter()
            .flatten()
            .zip(theirs.cell_rise.values.iter().flatten())
        {
            assert!(near(*a, *b));
        }
        let (ours, theirs) = (&back.outputs[0].internal_power[0], &cell.outputs[0].internal_power[0]);
        for (a, b) in ours
            .fall_power
            .values
            .iter()
            .flatten()
            .zip(theirs.fall_power.values.iter().flatten())
        {
            assert!(near(*a, *b));
        }
        // same text written again
        let again = library(&header(), &at, "uxtc_tt_025C_1v80", &[back], "test library").unwrap();
        assert_eq!(write_group(&again), write_group(&lib));
    }

    #[test]
    fn reading_back_rejects_incomplete_cells() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let base = written(&[inverter()], &at);

        let mut lib = base.clone();
        let pin = lib.groups.last_mut().unwrap().groups.last_mut().unwrap();
        pin.groups.retain(|g| g.kind != "internal_power");
        assert!(cells_from_library(&lib).unwrap_err().contains("internal_power"));

        // second group, same related pin
        let mut lib = base.clone();
        let pin = lib.groups.last_mut().unwrap().groups.last_mut().unwrap();
        let power = pin.groups.iter().find(|g| g.kind == "internal_power").unwrap().clone();
        pin.groups.push(power);
        assert!(cells_from_library(&lib).unwrap_err().contains("more than one group"));

        // group without a timing group
        let mut lib = base.clone();
        let pin = lib.groups.last_mut().unwrap().groups.last_mut().unwrap();
        let power = pin.groups.iter_mut().find(|g| g.kind == "internal_power").unwrap();
        power.attributes.retain(|(n, _)| n != "related_pin");
        power.push_simple("related_pin", "B");
        assert!(cells_from_library(&lib).unwrap_err().contains("no timing group"));

        let mut lib = base.clone();
        let cell = lib.groups.last_mut().unwrap();
        cell.attributes.retain(|(n, _)| n != "area");
        assert!(cells_from_library(&lib).unwrap_err().contains("area"));

        let mut lib = base.clone();
        let pin = lib.groups.last_mut().unwrap().groups.last_mut().unwrap();
        let timing = pin.groups.iter_mut().find(|g| g.kind == "timing").unwrap();
        timing.attributes.retain(|(n, _)| n != "timing_sense");
        timing.push_simple("timing_sense", "non_unate");
        assert!(cells_from_library(&lib).unwrap_err().contains("timing_sense"));

        let mut lib = base;
        let pin = lib.groups.last_mut().unwrap().groups.last_mut().unwrap();
        let timing = pin.groups.iter_mut().find(|g| g.kind == "timing").unwrap();
        let table = timing.groups.iter_mut().find(|g| g.kind == "cell_fall").unwrap();
        table.attributes.retain(|(n, _)| n != "values");
        table.push_complex("values", ["1, 2, 3"]);
        assert!(cells_from_library(&lib).unwrap_err().contains("cell_fall"));
    }

    #[test]
    fn reading_back_refuses_a_capacitance_or_total_leakage_that_is_not_the_mean() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let base = written(&[inverter()], &at);

        let mut lib = base.clone();
        let pin = lib
            .groups
            .last_mut()
            .unwrap()
            .groups
            .iter_mut()
            .find(|g| g.name() == Some("A"))
            .unwrap();
        pin.attributes.retain(|(n, _)| n != "capacitance");
        pin.push_simple("capacitance", "0.0046000");
        let message = cells_from_library(&lib).unwrap_err();
        assert!(message.contains("pin A has capacitance"), "{message}");

        let mut lib = base;
        let cell = lib.groups.last_mut().unwrap();
        cell.attributes.retain(|(n, _)| n != "cell_leakage_power");
        cell.push_simple("cell_leakage_power", "0.0028000");
        let message = cells_from_library(&lib).unwrap_err();
        assert!(message.contains("cell_leakage_power"), "{message}");
    }

    #[test]
    fn a_cell_read_back_is_held_to_the_written_one() {
        let cell = inverter();
        compare_cells(&cell, &cell).unwrap();

        // within eight digits either way
        let mut near = cell.clone();
        near.inputs[0].rise_capacitance *= 1.0 + 1e-7;
        compare_cells(&cell, &near).unwrap();
        compare_cells(&near, &cell).unwrap();

        let mut far = cell.clone();
        far.outputs[0].arcs[0].cell_fall.values[2][3] *= 1.0 + 5e-7;
        let message = compare_cells(&cell, &far).unwrap_err();
        assert!(message.contains("cell_fall"), "{message}");
        assert!(compare_cells(&far, &cell).is_err());

        let mut renamed = cell.clone();
        renamed.outputs[0].arcs[0].related_pin = "B".into();
        assert!(compare_cells(&cell, &renamed).unwrap_err().contains("related_pin"));

        let mut shorter = cell.clone();
        shorter.leakage.pop();
        assert!(compare_cells(&cell, &shorter).is_err());
        assert!(compare_cells(&shorter, &cell).is_err());
    }

    /// The timing group of S to X of the given sense
    fn select_group<'a>(lib: &'a mut Group, sense: &str) -> &'a mut Group {
        let cell = lib.groups.iter_mut().find(|g| g.kind == "cell").unwrap();
        let x = cell.groups.iter_mut().find(|g| g.name() == Some("X")).unwrap();
        x.groups
            .iter_mut()
            .find(|g| g.simple("related_pin") == Some("S") && g.simple("timing_sense") == Some(sense))
            .unwrap()
    }

    fn set(group: &mut Group, name: &str, value: Option<&str>) {
        group.attributes.retain(|(n, _)| n != name);
        if let Some(value) = value {
            group.push_simple(name, value);
        }
    }

    #[test]
    fn a_read_back_with_an_edited_when_fails() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let text = write_group(&library(&header(), &at, "x", &[mux()], "").unwrap());
        read_back(&text, &header(), &[mux()]).unwrap();

        // `when` alone
        let edited = text.replacen("when : \"!A0&A1\"", "when : \"A0&A1\"", 1);
        assert_ne!(edited, text);
        let message = read_back(&edited, &header(), &[mux()]).unwrap_err();
        assert!(message.contains("pin (X), related pin S (positive_unate)"), "{message}");
        assert!(message.contains("other side states"), "{message}");

        // both attributes, so that only the comparison with the model finds it
        let edited = edited.replacen("A0 == 1'b0 && A1 == 1'b1", "A0 == 1'b1 && A1 == 1'b1", 1);
        let message = read_back(&edited, &header(), &[mux()]).unwrap_err();
        assert!(message.contains("arcs[2].condition"), "{message}");
        assert!(message.contains("reads back as"), "{message}");
    }

    #[test]
    fn sum_conditions_of_two_states_read_back_equal() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let text = write_group(&library(&header(), &at, "x", &[sum_only()], "").unwrap());
        read_back(&text, &header(), &[sum_only()]).unwrap();
        assert!(text.contains("when : \"!A&!B|A&B\";"), "{text}");
        assert!(
            text.contains("sdf_cond : \"(A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)\";"),
            "{text}"
        );

        // the senses of CIN swapped
        let swapped = text
            .replacen("\"!A&!B|A&B\"", "\"swap\"", 1)
            .replacen("\"!A&B|A&!B\"", "\"!A&!B|A&B\"", 1)
            .replacen("\"swap\"", "\"!A&B|A&!B\"", 1);
        assert_ne!(swapped, text);
        let message = read_back(&swapped, &header(), &[sum_only()]).unwrap_err();
        assert!(message.contains("related pin CIN (positive_unate)"), "{message}");
    }

    #[test]
    fn reading_back_refuses_a_condition_that_is_missing_garbled_or_on_a_unate_arc() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let base = written(&[mux()], &at);
        let refused = |edit: &dyn Fn(&mut Group), reason: &str| {
            let mut lib = base.clone();
            edit(&mut lib);
            let message = cells_from_library(&lib).unwrap_err();
            assert!(message.contains("sky130_fd_sc_hd__mux2_2"), "{message}");
            assert!(message.contains(reason), "{message}");
        };

        refused(
            &|lib| set(select_group(lib, "negative_unate"), "sdf_cond", None),
            "related pin S (negative_unate): `when` without `sdf_cond`",
        );
        refused(
            &|lib| set(select_group(lib, "negative_unate"), "when", None),
            "related pin S (negative_unate): `sdf_cond` without `when`",
        );
        refused(
            &|lib| {
                let group = select_group(lib, "positive_unate");
                set(group, "when", None);
                set(group, "sdf_cond", None);
            },
            "related pin S (positive_unate): a group of a non-unate arc without",
        );
        refused(
            &|lib| {
                set(
                    select_group(lib, "positive_unate"),
                    "sdf_cond",
                    Some("A0 == 1'b0 && A1 = 1'b1"),
                )
            },
            "related pin S (positive_unate): `sdf_cond` \"A0 == 1'b0 && A1 = 1'b1\"",
        );
        refused(
            &|lib| set(select_group(lib, "positive_unate"), "sdf_cond", Some("!A0 && A1")),
            "is not PIN == 1'b0",
        );
        refused(
            &|lib| {
                let cell = lib.groups.iter_mut().find(|g| g.kind == "cell").unwrap();
                let x = cell.groups.iter_mut().find(|g| g.name() == Some("X")).unwrap();
                let a0 = x
                    .groups
                    .iter_mut()
                    .find(|g| g.simple("related_pin") == Some("A0"))
                    .unwrap();
                a0.push_simple("when", "!A1&!S");
                a0.push_simple("sdf_cond", "A1 == 1'b0 && S == 1'b0");
            },
            "related pin A0 (positive_unate): `when` \"!A1&!S\" on a unate arc",
        );
    }

    #[test]
    fn read_back_holds_the_text_to_its_cells_and_the_header() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let text = write_group(&library(&header(), &at, "x", &[inverter()], "").unwrap());
        read_back(&text, &header(), &[inverter()]).unwrap();

        let message = read_back(&text, &header(), &[inverter(), mux()]).unwrap_err();
        assert!(message.contains("reads back 1 cells of 2"), "{message}");
        let message = read_back(&text, &header(), &[mux()]).unwrap_err();
        assert!(message.contains("was written as"), "{message}");
        let mut other = header();
        other.output_threshold_pct_fall = 60.0;
        let message = read_back(&text, &other, &[inverter()]).unwrap_err();
        assert!(message.contains("output_threshold_pct_fall"), "{message}");
        let message = read_back(&text[..text.len() / 2], &header(), &[inverter()]).unwrap_err();
        assert!(message.contains("does not read back"), "{message}");
    }

    #[test]
    fn every_pin_reads_back_with_the_kits_slew_limit() {
        let at = point("tt_025C_1v80", 1.8, 25.0);
        let text = write_group(&library(&header(), &at, "x", &[mux()], "").unwrap());
        assert!(text.contains("default_max_transition : 1.5000000"), "{text}");
        assert_eq!(text.matches("max_transition : 1.5000000").count(), 5, "{text}");
        read_back(&text, &header(), &[mux()]).unwrap();

        // one pin's limit just off the kit's either way, or missing
        let pin_limit = "      max_transition : 1.5000000;";
        assert_eq!(text.matches(pin_limit).count(), 4, "{text}");
        for (edited, found) in [
            ("      max_transition : 1.5000001;", "max_transition of 1.5000001 ns"),
            ("      max_transition : 1.4999999;", "max_transition of 1.4999999 ns"),
            ("", "has no `max_transition`"),
        ] {
            let changed = text.replacen(pin_limit, edited, 1);
            let message = read_back(&changed, &header(), &[mux()]).unwrap_err();
            assert!(
                message.contains("cell sky130_fd_sc_hd__mux2_2 pin A0") && message.contains(found),
                "{message}"
            );
        }
    }
}
