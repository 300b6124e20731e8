use super::event::Event;
use crate::error::Result;
use crate::model::{Edge, Header, State};
use crate::spice::deck::number;
use crate::spice::{Run, Template};
use std::collections::BTreeMap;
use std::path::Path;

// Static transient of the leakage runs
pub const LEAKAGE_GMIN: f64 = 1e-15;
pub const LEAKAGE_RELTOL: f64 = 1e-3;
pub const LEAKAGE_STEP_S: f64 = 1e-9;
pub const LEAKAGE_STOP_S: f64 = 20e-9;
pub const LEAKAGE_SETTLED_S: f64 = 10e-9;

// Options of the energy transients
pub const ENERGY_GMIN: f64 = 1e-12;
pub const ENERGY_RELTOL: f64 = 1e-4;
pub const ENERGY_TRTOL: f64 = 1.0;
pub const ITERATIONS: usize = 1000;

// Ramp start, the first stop past the ramp, and the largest step as a share of the ramp
// and of that span
pub const START_S: f64 = 10e-12;
pub const SPAN_S: f64 = 2e-9;
pub const RAMP_STEPS: f64 = 16.0;
pub const RUN_STEPS: f64 = 500.0;

// The first stop lies this far past the library's estimate of the window's end, so
// that a slow edge at 1.20 V rarely needs a second run.
pub const REACH_MARGIN: f64 = 1.25;

// A run whose window ends past its stop is run again with a stop this many times longer,
// at most STOP_ROUNDS times in all.
pub const STOP_GROWTH: f64 = 4.0;
pub const STOP_ROUNDS: usize = 3;

// An output edge ends at the latest of three full edges past the last slew level of every
// switching output, the ramp's end, 0.25 ns and the last time that the supply current
// falls below the leakage current of the state after the edge plus 0.1% of its peak. The
// characteriser stops at 1% of the peak, so the share here is ten times smaller, and our
// energy does not end where its window does. At a hot point a slow edge's peak is small,
// and the leakage could otherwise hold the current above 0.1% of it.
pub const WINDOW_EDGES: f64 = 3.0;
pub const SETTLED_FRACTION: f64 = 0.001;
pub const MINIMUM_WINDOW_S: f64 = 0.25e-9;

// An edge that switches no output ends where its current falls below 1% of its peak, as
// in the characteriser. After its small peak such an edge draws mostly stack creep, which
// the method leaves out, and 0.1% would take that creep in.
pub const QUIET_FRACTION: f64 = 0.01;

/// Our own templates in decks/power
pub struct Templates {
    pub cell: Template,
    pub leakage: Template,
    pub energy: Template,
    pub output_edge: Template,
    pub settled_supply: Template,
}

impl Templates {
    pub fn load(folder: &Path) -> Result<Templates> {
        Ok(Templates {
            cell: Template::load(folder, "cell.sp")?,
            leakage: Template::load(folder, "leakage.sp")?,
            energy: Template::load(folder, "energy.sp")?,
            output_edge: Template::load(folder, "output_edge.sp")?,
            settled_supply: Template::load(folder, "settled_supply.sp")?,
        })
    }
}

fn level(high: bool, vdd: f64) -> String {
    number(if high { vdd } else { 0.0 })
}

/// Every input held at its level
pub fn held(levels: &State, vdd: f64) -> String {
    levels
        .iter()
        .map(|(pin, high)| {
            let v = level(*high, vdd);
            format!("alter @vin_{pin}[pwl] = [ 0 {v} 1 {v} ]")
        })
        .collect::<Vec<_>>()
        .join("\n")
}

/// Rail-to-rail seconds of a slew in ns
pub fn ramp_time(header: &Header, edge: Edge, slew_ns: f64) -> f64 {
    slew_ns * 1e-9 * header.slew_derate_from_library / header.slew_span(edge)
}

pub fn leakage_run(templates: &Templates, tag: &str, levels: &State, inputs: &[String], vdd: f64) -> Result<Run> {
    // power of every source
    let mut terms: Vec<String> = ["VPWR", "VPB", "VGND", "VNB"]
        .iter()
        .map(|n| format!("v({n})*i({})", n.to_lowercase()))
        .collect();
    terms.extend(inputs.iter().map(|p| format!("v({p})*i(vin_{p})")));

    let mut fields = BTreeMap::new();
    fields.insert("tag", tag.to_string());
    fields.insert("levels", held(levels, vdd));
    fields.insert("gmin", format!("{LEAKAGE_GMIN:e}"));
    fields.insert("reltol", format!("{LEAKAGE_RELTOL:e}"));
    fields.insert("itl1", ITERATIONS.to_string());
    fields.insert("step", number(LEAKAGE_STEP_S));
    fields.insert("stop", number(LEAKAGE_STOP_S));
    fields.insert("settled", number(LEAKAGE_SETTLED_S));
    fields.insert("power_terms", terms.join(" + "));
    Ok(Run {
        tag: tag.to_string(),
        text: templates.leakage.fill(&fields)?,
        outcomes: vec![(tag.to_string(), 1)],
        cost: LEAKAGE_STOP_S / LEAKAGE_STEP_S,
    })
}

/// One edge of an event. `loads` holds every output's load in farads, `reach_s` is the
/// library's own estimate of the window's end after the ramp's start, `leakage_a` the
/// leakage current of the state after the edge, and `round` counts the stops already
/// found too short.
#[allow(clippy::too_many_arguments)]
pub fn energy_run(
    templates: &Templates,
    tag: &str,
    event: &Event,
    header: &Header,
    vdd: f64,
    slew_ns: f64,
    loads: &[(String, f64)],
    reach_s: f64,
    leakage_a: f64,
    round: usize,
) -> Result<Run> {
    // input edge
    let ramp = ramp_time(header, event.input_edge, slew_ns);
    let (from, to) = match event.input_edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    let points = [(0.0, from), (START_S, from), (START_S + ramp, to)]
        .iter()
        .map(|(t, v)| format!("{} {}", number(*t), number(*v)))
        .collect::<Vec<_>>()
        .join(" ");
    let stop = (START_S + ramp.max(REACH_MARGIN * reach_s) + SPAN_S) * STOP_GROWTH.powi(round as i32);
    let step = (ramp / RAMP_STEPS).min(SPAN_S / RUN_STEPS);

    // end of the event
    let mut rule = Vec::new();
    for (output, edge) in &event.outputs {
        let (first, last) = header.slew_levels(*edge);
        let mut fields = BTreeMap::new();
        fields.insert("name", output.to_lowercase());
        fields.insert("output", output.clone());
        fields.insert(
            "short_of",
            match edge {
                Edge::Rise => "le",
                Edge::Fall => "ge",
            }
            .to_string(),
        );
        fields.insert("first_level", number(vdd * first / 100.0));
        fields.insert("last_level", number(vdd * last / 100.0));
        fields.insert("edge", edge.name().to_string());
        fields.insert("window_edges", number(WINDOW_EDGES));
        fields.insert("slew_span", number(header.slew_span(*edge)));
        rule.push(templates.output_edge.fill(&fields)?);
    }
    let mut fields = BTreeMap::new();
    let (fraction, leakage) = if event.outputs.is_empty() {
        (QUIET_FRACTION, 0.0)
    } else {
        (SETTLED_FRACTION, leakage_a)
    };
    fields.insert("settled_fraction", number(fraction));
    fields.insert("leakage_current", number(leakage));
    rule.push(templates.settled_supply.fill(&fields)?);

    // run fields
    let mut fields = BTreeMap::new();
    fields.insert("tag", tag.to_string());
    let mut held_levels = event.state.clone();
    held_levels.remove(&event.pin);
    fields.insert("levels", held(&held_levels, vdd));
    fields.insert("pin", event.pin.clone());
    fields.insert("ramp", points);
    fields.insert(
        "loads",
        loads
            .iter()
            .map(|(name, farads)| format!("alter cload_{name} {}", number(*farads)))
            .collect::<Vec<_>>()
            .join("\n"),
    );
    fields.insert("gmin", format!("{ENERGY_GMIN:e}"));
    fields.insert("reltol", format!("{ENERGY_RELTOL:e}"));
    fields.insert("trtol", number(ENERGY_TRTOL));
    fields.insert("itl1", ITERATIONS.to_string());
    fields.insert("step", number(step));
    fields.insert("stop", number(stop));
    fields.insert("ramp_end", number(START_S + ramp));
    fields.insert("window_rule", rule.concat());
    fields.insert("minimum_window", number(MINIMUM_WINDOW_S));
    Ok(Run {
        tag: tag.to_string(),
        text: templates.energy.fill(&fields)?,
        outcomes: vec![(tag.to_string(), 2), (format!("{tag}.short"), 1)],
        cost: stop / step,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn event(outputs: Vec<(String, Edge)>) -> Event {
        Event {
            pin: "A".into(),
            state: State::new(),
            input_edge: Edge::Fall,
            outputs,
        }
    }

    fn text(event: &Event, leakage_a: f64) -> String {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/power");
        let templates = Templates::load(&folder).unwrap();
        let loads = [("Y".to_string(), 1e-15)];
        energy_run(
            &templates,
            "t",
            event,
            &Header::unequal_thresholds(),
            1.8,
            0.1,
            &loads,
            0.0,
            leakage_a,
            0,
        )
        .unwrap()
        .text
    }

    #[test]
    fn an_output_edge_ends_on_the_leakage_after_it_plus_a_share_of_its_peak() {
        let level = |leakage: &str| format!("let settled_level = 1.000000e-3 * peak + {leakage}\n");

        // an output edge, with two unequal leakages
        let switching = event(vec![("Y".to_string(), Edge::Rise)]);
        let low = text(&switching, 2e-9);
        let high = text(&switching, 5e-9);
        assert!(low.contains(&level("2.000000e-9")), "{low}");
        assert!(high.contains(&level("5.000000e-9")), "{high}");
        assert!(low.contains("meas tran last_y when"), "{low}");

        // a still edge, on the characteriser's quiet share alone
        let still = text(&event(Vec::new()), 2e-9);
        assert!(
            still.contains("let settled_level = 1.000000e-2 * peak + 0.000000e0\n"),
            "{still}"
        );
        assert!(!still.contains("last_y"), "{still}");
    }
}
