pub mod bound;
pub mod deck;
pub mod event;
pub mod place;
pub mod report;

use crate::config::{CellSpec, Config};
use crate::error::{Error, Result, read_text};
use crate::flow;
use crate::function;
use crate::liberty::{cells_from_library, parser};
use crate::model::{CellModel, Edge, Header, Point, State, Table};
use crate::spice::{Circuit, Run, Simulator};
use deck::Templates;
use event::{Event, Logic};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub use bound::{Check, Quantity, within, worst};
pub use report::{accuracy_report, kit_median};

/// Folders of the power check
pub struct Folders {
    pub libraries: PathBuf,
    pub decks: PathBuf,
    pub netlists: PathBuf,
    pub build: PathBuf,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellChecks {
    pub cell: String,
    pub class: String,
    pub checks: Vec<Check>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PointChecks {
    pub point: String,
    pub cells: Vec<CellChecks>,
}

impl PointChecks {
    pub fn misses(&self) -> Vec<&Check> {
        self.cells
            .iter()
            .flat_map(|cell| &cell.checks)
            .filter(|check| !check.passes())
            .collect()
    }
}

/// Rows of the power check are never pending, since it is an accuracy gate.
pub fn pending_rows(pending: &str) -> Vec<String> {
    pending
        .lines()
        .filter_map(|l| l.split_whitespace().next())
        .filter(|key| {
            key.starts_with("uxtc-verify-power")
                || *key == "uxtc-plan:verify-power"
                || key.starts_with("uxtc-plan:verify-power:")
        })
        .map(String::from)
        .collect()
}

/// The library's units, which the figures below take as they stand
fn check_units(library: &parser::Group, header: &Header) -> std::result::Result<(), String> {
    let expected = [
        ("time_unit", header.time_unit.as_str(), "1ns"),
        ("voltage_unit", header.voltage_unit.as_str(), "1V"),
        ("leakage_power_unit", header.leakage_power_unit.as_str(), "1nW"),
    ];
    for (name, found, wanted) in expected {
        if found != wanted {
            return Err(format!("{name} is {found}, not {wanted}"));
        }
    }
    let (scale, unit) = &header.capacitive_load_unit;
    if *scale != 1.0 || !unit.eq_ignore_ascii_case("pf") {
        return Err(format!("capacitive_load_unit is ({scale}, {unit}), not (1, pf)"));
    }
    if library.groups_of("cell").next().is_none() {
        return Err("the library holds no cell".to_string());
    }
    Ok(())
}

/// Simulates every cell of one point's merged library, or the cells named in `only`, and
/// holds its leakage and internal energy to the bound. The summary line gives the runs
/// and the ngspice CPU time.
pub fn run(
    config: &Config,
    point: &Point,
    folders: &Folders,
    only: &[String],
    workers: usize,
) -> Result<(PointChecks, String)> {
    // the merged library through our reader
    let path = folders.libraries.join(format!("{}.lib", point.name));
    flow::check_library_point(&path, point)?;
    let garbled = |message: String| Error::Parse {
        path: path.clone(),
        message,
    };
    let library = parser::read_file(&path)?;
    let header = crate::kit::header(&library).map_err(garbled)?;
    check_units(&library, &header).map_err(garbled)?;
    let cells = cells_from_library(&library).map_err(garbled)?;

    // cells to check
    let mut chosen = Vec::new();
    for name in only {
        let spec = config.cell(name)?;
        let cell = cells
            .iter()
            .find(|c| c.name == spec.name)
            .ok_or_else(|| garbled(format!("holds no cell {}", spec.name)))?;
        chosen.push(cell);
    }
    if only.is_empty() {
        chosen = cells.iter().collect();
    }

    // one pool for the point
    let templates = Templates::load(&folders.decks)?;
    let simulator = Simulator::new(
        &folders.build.join("power").join(&point.name).join("run"),
        &folders.build.join("cache"),
        &config.kit.models,
        workers,
    )?;
    let mut results = Vec::new();
    for cell in chosen {
        let spec = config.cell(&cell.name)?;
        let total = library
            .find("cell", &cell.name)
            .ok_or_else(|| garbled(format!("holds no cell {}", cell.name)))?
            .number("cell_leakage_power")
            .map_err(|m| garbled(format!("cell {}: {m}", cell.name)))?;
        let job = CellJob {
            config,
            point,
            folders,
            header: &header,
            templates: &templates,
            simulator: &simulator,
            cell,
            spec,
        };
        results.push(job.check(total)?);
    }
    simulator.finish()?;
    let summary = format!(
        "{}, {:.1} s ngspice CPU on {workers} workers",
        simulator.summary.line(),
        simulator.cpu_seconds()
    );
    Ok((
        PointChecks {
            point: point.name.clone(),
            cells: results,
        },
        summary,
    ))
}

struct CellJob<'a> {
    config: &'a Config,
    point: &'a Point,
    folders: &'a Folders,
    header: &'a Header,
    templates: &'a Templates,
    simulator: &'a Simulator,
    cell: &'a CellModel,
    spec: &'a CellSpec,
}

/// Watts of each input state, the inputs in the cell's order
type Leakages = BTreeMap<Vec<bool>, f64>;

/// One simulated edge, and the tables that use it
struct EventRun {
    event: Event,
    slew: f64,
    /// every output's load, F
    loads: Vec<(String, f64)>,
    tables: Vec<String>,
}

/// One place of one table: the library's figure for each of its events, pJ
struct TablePlace {
    table: String,
    place: String,
    events: Vec<(usize, f64)>,
}

impl CellJob<'_> {
    fn fail(&self, message: String) -> Error {
        Error::Other(format!("{} at {}: {message}", self.cell.name, self.point.name))
    }

    fn check(&self, total_leakage_nw: f64) -> Result<CellChecks> {
        let logic = Logic::of(self.cell).map_err(|m| self.fail(m))?;
        let circuit = self.circuit()?;

        // every table's places before any run
        let (runs, places) = self.energy_plan(&logic)?;

        // leakage of every state
        let (leakage, mut checks) = self.leakage(&logic, &circuit, total_leakage_nw)?;

        // energy at every place
        let internal = self.internal_energies(&circuit, &runs, &leakage)?;
        for place in places {
            let count = place.events.len() as f64;
            let library = place.events.iter().map(|(_, pj)| pj).sum::<f64>() / count * 1e-12;
            let measured = place.events.iter().map(|(k, _)| internal[*k]).sum::<f64>() / count;
            checks.push(Check {
                cell: self.cell.name.clone(),
                quantity: Quantity::Energy,
                table: place.table,
                place: place.place,
                library,
                measured,
            });
        }
        Ok(CellChecks {
            cell: self.cell.name.clone(),
            class: self.spec.class.clone(),
            checks,
        })
    }

    fn circuit(&self) -> Result<Circuit> {
        let netlist = self.folders.netlists.join(format!("{}.spice", self.cell.name));
        let ports = subckt_ports(&netlist, self.cell)?;
        let sources: Vec<String> = self
            .cell
            .inputs
            .iter()
            .map(|p| format!("vin_{0} {0} 0 pwl(0 0 1 0)", p.name))
            .collect();
        let loads: Vec<String> = self
            .cell
            .outputs
            .iter()
            .map(|o| format!("cload_{0} {0} 0 1e-15", o.name))
            .collect();
        let absolute = std::fs::canonicalize(&netlist).map_err(|source| Error::Io {
            path: netlist.clone(),
            source,
        })?;
        let mut fields = BTreeMap::new();
        fields.insert("cell", self.cell.name.clone());
        fields.insert("point", self.point.name.clone());
        fields.insert("models", self.config.kit.models.display().to_string());
        fields.insert("process", self.point.process.clone());
        fields.insert("netlist", absolute.display().to_string());
        fields.insert("temp", format!("{}", self.point.temp));
        fields.insert("vdd", crate::spice::deck::number(self.point.vdd));
        fields.insert("sources", sources.join("\n"));
        fields.insert("ports", ports.join(" "));
        fields.insert("loads", loads.join("\n"));
        Ok(Circuit {
            path: self
                .folders
                .build
                .join("power")
                .join(&self.point.name)
                .join(format!("{}.sp", self.cell.name)),
            text: self.templates.cell.fill(&fields)?,
            includes: vec![netlist],
        })
    }

    fn run(
        &self,
        circuit: &Circuit,
        runs: &[Run],
        label: &str,
        tables: &dyn Fn(&str) -> String,
    ) -> Result<Vec<(usize, Vec<f64>)>> {
        self.simulator.run_all(circuit, runs, label).map_err(|e| {
            let message = e.to_string();
            let named = runs
                .iter()
                .find(|run| message.contains(&format!("run {}:", run.tag)))
                .map(|run| tables(&run.tag))
                .unwrap_or_else(|| "a run".to_string());
            self.fail(format!("{named}: {message}"))
        })
    }

    /// W of every input state, and the checks of each `leakage_power` group and of
    /// `cell_leakage_power`
    fn leakage(&self, logic: &Logic, circuit: &Circuit, total_nw: f64) -> Result<(Leakages, Vec<Check>)> {
        // the library's states
        if self.cell.leakage.is_empty() {
            return Err(self.fail("has no leakage_power group".to_string()));
        }
        let mut library = BTreeMap::new();
        for group in &self.cell.leakage {
            let state = logic
                .state_of(&group.when, &logic.inputs)
                .map_err(|m| self.fail(format!("leakage_power {m}")))?;
            let bits = bits(&state, &logic.inputs);
            if library.insert(bits, group).is_some() {
                return Err(self.fail(format!("leakage_power when {} stands twice", group.when)));
            }
        }
        let states = function::every_state(&logic.inputs);
        if library.len() != states.len() {
            return Err(self.fail(format!(
                "leakage_power has {} of the {} input states",
                library.len(),
                states.len()
            )));
        }

        // one static transient a state
        let runs: Vec<Run> = states
            .iter()
            .map(|state| {
                let tag = format!("leakage_{}", code(state, &logic.inputs));
                deck::leakage_run(self.templates, &tag, state, &logic.inputs, self.point.vdd)
            })
            .collect::<Result<_>>()?;
        let outcomes = self.run(
            circuit,
            &runs,
            &format!("{} leakage", flow::short(&self.cell.name)),
            &|tag| format!("leakage_power of state {}", tag.trim_start_matches("leakage_")),
        )?;

        // checks of each state and of the mean
        let mut measured = BTreeMap::new();
        let mut checks = Vec::new();
        for (state, (_, values)) in states.iter().zip(&outcomes) {
            let bits = bits(state, &logic.inputs);
            let group = library[&bits];
            checks.push(Check {
                cell: self.cell.name.clone(),
                quantity: Quantity::Leakage,
                table: format!("leakage_power when {}", group.when),
                place: "static".to_string(),
                library: group.value * 1e-9,
                measured: values[0],
            });
            measured.insert(bits, values[0]);
        }
        let mean = measured.values().sum::<f64>() / measured.len() as f64;
        checks.push(Check {
            cell: self.cell.name.clone(),
            quantity: Quantity::Leakage,
            table: "cell_leakage_power".to_string(),
            place: format!("mean of {} states", measured.len()),
            library: total_nw * 1e-9,
            measured: mean,
        });
        Ok((measured, checks))
    }

    /// The edges to simulate and the places that read them
    fn energy_plan(&self, logic: &Logic) -> Result<(Vec<EventRun>, Vec<TablePlace>)> {
        let mut runs: Vec<EventRun> = Vec::new();
        let mut places = Vec::new();
        let add = |runs: &mut Vec<EventRun>, run: EventRun| -> usize {
            let found = runs.iter().position(|r| {
                r.event == run.event && r.slew.to_bits() == run.slew.to_bits() && same_loads(&r.loads, &run.loads)
            });
            match found {
                Some(k) => {
                    runs[k].tables.extend(run.tables);
                    k
                }
                None => {
                    runs.push(run);
                    runs.len() - 1
                }
            }
        };

        // an energy group for every pin that switches an output
        for (name, expr) in &logic.outputs {
            let output = self
                .cell
                .outputs
                .iter()
                .find(|o| &o.name == name)
                .expect("logic follows the cell");
            for pin in &logic.inputs {
                let switches = !crate::function::side_states(expr, &logic.inputs, pin).is_empty();
                if switches && !output.internal_power.iter().any(|p| &p.related_pin == pin) {
                    return Err(self.fail(format!(
                        "pin ({name}) has no internal_power of {pin}, which switches it"
                    )));
                }
            }
        }

        // output tables
        for output in &self.cell.outputs {
            for power in &output.internal_power {
                for edge in [Edge::Rise, Edge::Fall] {
                    let table_name = format!(
                        "pin ({}) internal_power of {}, {}_power",
                        output.name,
                        power.related_pin,
                        edge.name()
                    );
                    let context = |m: String| self.fail(format!("{table_name}: {m}"));
                    let table = power_table(&power.rise_power, &power.fall_power, edge);
                    let slews = place::centres(&table.index_1).map_err(|m| context(format!("index_1: {m}")))?;
                    let loads = place::centres(&table.index_2).map_err(|m| context(format!("index_2: {m}")))?;
                    let events = own_events(
                        logic
                            .table_events(&output.name, &power.related_pin, edge)
                            .map_err(&context)?,
                    );

                    // the same grid cell of every output, and crossed ones where events are shared
                    let mut chosen: Vec<(String, usize, usize)> = place::PLACES
                        .iter()
                        .enumerate()
                        .map(|(k, name)| (format!("{name} cell"), k, k))
                        .collect();
                    if events.iter().any(|e| e.outputs.len() > 1) {
                        chosen.push(("first cell, other outputs at their last".to_string(), 0, 2));
                        chosen.push(("last cell, other outputs at their first".to_string(), 2, 0));
                    }
                    for (name, k, other_k) in chosen {
                        let slew = slews[k].value;
                        let mut figures = Vec::new();
                        for event in &events {
                            // each output's load at this place of its own table
                            let mut event_loads = Vec::new();
                            for other in &self.cell.outputs {
                                let load = if other.name == output.name {
                                    loads[k].value
                                } else {
                                    self.other_load(other, &power.related_pin, other_k).map_err(&context)?
                                };
                                event_loads.push((other.name.clone(), load));
                            }

                            // what the library gives for the event, summed over outputs
                            let mut library = 0.0;
                            for (switched, switched_edge) in &event.outputs {
                                let group = self
                                    .cell
                                    .outputs
                                    .iter()
                                    .find(|o| &o.name == switched)
                                    .and_then(|o| o.internal_power.iter().find(|p| p.related_pin == power.related_pin))
                                    .ok_or_else(|| {
                                        context(format!(
                                            "{} switches {switched}, which has no internal_power of it",
                                            power.related_pin
                                        ))
                                    })?;
                                let load = event_loads
                                    .iter()
                                    .find(|(o, _)| o == switched)
                                    .map(|(_, l)| *l)
                                    .expect("every output has a load");
                                library += power_table(&group.rise_power, &group.fall_power, *switched_edge)
                                    .interpolate(slew, load);
                            }
                            let index = add(
                                &mut runs,
                                EventRun {
                                    event: event.clone(),
                                    slew,
                                    loads: event_loads.iter().map(|(o, l)| (o.clone(), l * 1e-12)).collect(),
                                    tables: vec![table_name.clone()],
                                },
                            );
                            figures.push((index, library));
                        }
                        places.push(TablePlace {
                            table: table_name.clone(),
                            place: format!(
                                "{name}, slew {} ns, load {} pF",
                                short_number(slew),
                                short_number(loads[k].value)
                            ),
                            events: figures,
                        });
                    }
                }
            }
        }

        // input-pin tables of still states
        let still_loads: Vec<(String, f64)> = self
            .cell
            .outputs
            .iter()
            .map(|o| {
                o.internal_power
                    .first()
                    .and_then(|p| p.rise_power.index_2.first())
                    .map(|l| (o.name.clone(), l * 1e-12))
                    .ok_or_else(|| self.fail(format!("pin ({}) has no internal_power with a load index", o.name)))
            })
            .collect::<Result<_>>()?;
        for input in &self.cell.inputs {
            // one group for every still state of the pin
            let others: Vec<String> = logic.inputs.iter().filter(|p| **p != input.name).cloned().collect();
            let still: Vec<State> = function::every_state(&others)
                .into_iter()
                .filter(|state| logic.switched(&input.name, state, Edge::Rise).is_empty())
                .collect();
            let mut found: Vec<State> = Vec::new();
            for power in &input.internal_power {
                let state = logic
                    .still_event(&input.name, &power.when, Edge::Rise)
                    .map_err(|m| self.fail(format!("pin ({}) internal_power when {}: {m}", input.name, power.when)))?
                    .state;
                if found.contains(&state) {
                    return Err(self.fail(format!(
                        "pin ({}) internal_power when {} stands twice",
                        input.name, power.when
                    )));
                }
                found.push(state);
            }
            if let Some(missing) = still.iter().find(|state| !found.contains(state)) {
                return Err(self.fail(format!(
                    "pin ({}) has no internal_power when {}, where it switches no output",
                    input.name,
                    function::when(missing, &others)
                )));
            }

            for power in &input.internal_power {
                for edge in [Edge::Rise, Edge::Fall] {
                    let table_name = format!(
                        "pin ({}) internal_power when {}, {}_power",
                        input.name,
                        power.when,
                        edge.name()
                    );
                    let context = |m: String| self.fail(format!("{table_name}: {m}"));
                    let table = power_table(&power.rise_power, &power.fall_power, edge);
                    let slews = place::centres(&table.index_1).map_err(|m| context(format!("index_1: {m}")))?;
                    let event = logic.still_event(&input.name, &power.when, edge).map_err(&context)?;
                    for (k, name) in place::PLACES.iter().enumerate() {
                        let slew = slews[k].value;
                        let index = add(
                            &mut runs,
                            EventRun {
                                event: event.clone(),
                                slew,
                                loads: still_loads.clone(),
                                tables: vec![table_name.clone()],
                            },
                        );
                        places.push(TablePlace {
                            table: table_name.clone(),
                            place: format!("{name} interval, slew {} ns", short_number(slew)),
                            events: vec![(index, table.interpolate(slew, 0.0))],
                        });
                    }
                }
            }
        }
        Ok((runs, places))
    }

    /// Another output's load at a place of its own table of the pin, or of its first table
    /// where it has none of the pin
    fn other_load(
        &self,
        output: &crate::model::OutputPin,
        pin: &str,
        place: usize,
    ) -> std::result::Result<f64, String> {
        let table = output
            .internal_power
            .iter()
            .find(|p| p.related_pin == pin)
            .or(output.internal_power.first())
            .map(|p| &p.rise_power)
            .ok_or_else(|| format!("pin ({}) has no internal_power", output.name))?;
        Ok(place::centres(&table.index_2)?[place].value)
    }

    /// The window's end after the ramp's start by the library's own timing tables, s: the
    /// latest over the switching outputs of the delay and three full edges. A figure that
    /// the library lacks counts as none, and the stop rounds then find the window.
    fn reach(&self, run: &EventRun) -> f64 {
        let mut reach: f64 = 0.0;
        for (name, edge) in &run.event.outputs {
            let Some(output) = self.cell.outputs.iter().find(|o| &o.name == name) else {
                continue;
            };
            let Some(load) = run.loads.iter().find(|(o, _)| o == name).map(|(_, l)| l * 1e12) else {
                continue;
            };
            for arc in output.arcs.iter().filter(|a| a.related_pin == run.event.pin) {
                let (delay, transition) = match edge {
                    Edge::Rise => (&arc.cell_rise, &arc.rise_transition),
                    Edge::Fall => (&arc.cell_fall, &arc.fall_transition),
                };
                let ns = delay.interpolate(run.slew, load)
                    + deck::WINDOW_EDGES * transition.interpolate(run.slew, load) / self.header.slew_span(*edge);
                if ns.is_finite() {
                    reach = reach.max(ns * 1e-9);
                }
            }
        }
        reach
    }

    /// Internal energy of every edge in J: the supply energy to the window's end, less
    /// the mean leakage of the states before and after times the window, less C VDD^2 of
    /// every rising output's load
    fn internal_energies(&self, circuit: &Circuit, runs: &[EventRun], leakage: &Leakages) -> Result<Vec<f64>> {
        let vdd = self.point.vdd;
        let inputs: Vec<String> = self.cell.inputs.iter().map(|p| p.name.clone()).collect();
        let mut found: Vec<Option<(f64, f64)>> = vec![None; runs.len()];

        // Tags follow the edge's content, not its place in the list, so that the cache
        // keeps its runs when the plan gains or loses a table.
        let tags: Vec<String> = runs.iter().map(content_tag).collect();
        for round in 0..deck::STOP_ROUNDS {
            let waiting: Vec<usize> = (0..runs.len()).filter(|k| found[*k].is_none()).collect();
            if waiting.is_empty() {
                break;
            }
            let decks: Vec<Run> = waiting
                .iter()
                .map(|&k| {
                    let run = &runs[k];
                    let after = leakage[&bits(&run.event.levels(true), &inputs)];
                    deck::energy_run(
                        self.templates,
                        &format!("{}_{round}", tags[k]),
                        &run.event,
                        self.header,
                        vdd,
                        run.slew,
                        &run.loads,
                        self.reach(run),
                        after / vdd,
                        round,
                    )
                })
                .collect::<Result<_>>()?;
            let describe = |tag: &str| -> String {
                tags.iter()
                    .position(|t| tag.starts_with(t.as_str()))
                    .map(|k| describe(&runs[k]))
                    .unwrap_or_else(|| tag.to_string())
            };
            let label = format!("{} energy", flow::short(&self.cell.name));
            let outcomes = self.run(circuit, &decks, &label, &describe)?;
            for (&k, (which, values)) in waiting.iter().zip(outcomes) {
                if which == 0 {
                    found[k] = Some((values[0], values[1]));
                }
            }
        }

        // energies of the finished runs
        let mut energies = Vec::new();
        for (run, found) in runs.iter().zip(found) {
            let Some((supply, window)) = found else {
                return Err(self.fail(format!(
                    "{}: the window still ends past the stop after {} runs",
                    describe(run),
                    deck::STOP_ROUNDS
                )));
            };
            let before = leakage[&bits(&run.event.levels(false), &inputs)];
            let after = leakage[&bits(&run.event.levels(true), &inputs)];
            let mut loads = 0.0;
            for (output, _) in run.event.outputs.iter().filter(|(_, edge)| *edge == Edge::Rise) {
                let (_, farads) = run
                    .loads
                    .iter()
                    .find(|(o, _)| o == output)
                    .ok_or_else(|| self.fail(format!("{}: no load on {output}", describe(run))))?;
                loads += farads * vdd * vdd;
            }
            energies.push(supply - 0.5 * (before + after) * window - loads);
        }
        Ok(energies)
    }
}

/// A run tag from the edge, its slew and its loads
fn content_tag(run: &EventRun) -> String {
    let key = format!(
        "{} {:?} {} {:x} {:?}",
        run.event.pin,
        run.event.state,
        run.event.input_edge.name(),
        run.slew.to_bits(),
        run.loads.iter().map(|(o, l)| (o, l.to_bits())).collect::<Vec<_>>()
    );
    format!("edge_{}", &blake3::hash(key.as_bytes()).to_hex()[..12])
}

fn describe(run: &EventRun) -> String {
    let state: Vec<String> = run
        .event
        .state
        .iter()
        .map(|(pin, high)| format!("{pin}={}", u8::from(*high)))
        .collect();
    let held = if state.is_empty() {
        String::new()
    } else {
        format!(" with {}", state.join(" "))
    };
    format!(
        "{} {} at {} ns{held} ({})",
        run.event.pin,
        run.event.input_edge.name(),
        short_number(run.slew),
        run.tables.join("; ")
    )
}

/// The events that a table's entries stand for: the states in which its output switches
/// alone where there are any, else all of them, which then switch other outputs too
fn own_events(events: Vec<Event>) -> Vec<Event> {
    let alone: Vec<Event> = events.iter().filter(|e| e.outputs.len() == 1).cloned().collect();
    if alone.is_empty() { events } else { alone }
}

fn power_table<'t>(rise: &'t Table, fall: &'t Table, edge: Edge) -> &'t Table {
    match edge {
        Edge::Rise => rise,
        Edge::Fall => fall,
    }
}

fn same_loads(a: &[(String, f64)], b: &[(String, f64)]) -> bool {
    a.len() == b.len()
        && a.iter()
            .zip(b)
            .all(|(x, y)| x.0 == y.0 && x.1.to_bits() == y.1.to_bits())
}

fn bits(state: &State, inputs: &[String]) -> Vec<bool> {
    inputs.iter().map(|p| state[p]).collect()
}

fn code(state: &State, inputs: &[String]) -> String {
    inputs.iter().map(|p| if state[p] { '1' } else { '0' }).collect()
}

/// Five significant digits
pub fn short_number(value: f64) -> String {
    format!("{}", format!("{value:.4e}").parse::<f64>().unwrap_or(value))
}

/// The ports of the cell's .subckt line, which must be its pins and the four supplies
fn subckt_ports(netlist: &Path, cell: &CellModel) -> Result<Vec<String>> {
    let text = read_text(netlist)?;
    let refuse = |message: String| Error::Parse {
        path: netlist.to_path_buf(),
        message,
    };
    let line = text
        .lines()
        .find(|l| {
            let mut words = l.split_whitespace();
            words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell.name.as_str())
        })
        .ok_or_else(|| refuse(format!("no .subckt {}", cell.name)))?;
    let ports: Vec<String> = line.split_whitespace().skip(2).map(String::from).collect();
    let mut expected: Vec<String> = ["VPWR", "VGND", "VPB", "VNB"].iter().map(|s| s.to_string()).collect();
    expected.extend(cell.inputs.iter().map(|p| p.name.clone()));
    expected.extend(cell.outputs.iter().map(|p| p.name.clone()));
    let mut sorted = ports.clone();
    sorted.sort();
    expected.sort();
    if sorted != expected {
        return Err(refuse(format!(
            "ports {ports:?} of {} are not the library's pins and supplies {expected:?}",
            cell.name
        )));
    }
    Ok(ports)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn event(outputs: &[&str]) -> Event {
        Event {
            pin: "A".into(),
            state: State::new(),
            input_edge: Edge::Rise,
            outputs: outputs.iter().map(|o| (o.to_string(), Edge::Rise)).collect(),
        }
    }

    #[test]
    fn a_table_stands_for_its_alone_states_where_it_has_any_in_either_order() {
        let alone = event(&["SUM"]);
        let shared = event(&["COUT", "SUM"]);
        assert_eq!(own_events(vec![alone.clone(), shared.clone()]), vec![alone.clone()]);
        assert_eq!(own_events(vec![shared.clone(), alone.clone()]), vec![alone]);
        assert_eq!(own_events(vec![shared.clone(), shared.clone()]).len(), 2);
        assert!(own_events(Vec::new()).is_empty());
    }

    #[test]
    fn only_rows_of_the_power_check_are_refused() {
        let pending = "uxtc-plan:verify-power  reason\nuxtc-verify-power:fa_1  reason\nuxtc-plan:verify-power-later  other\nuxtc-plan:inversion  other\n";
        assert_eq!(
            pending_rows(pending),
            vec![
                "uxtc-plan:verify-power".to_string(),
                "uxtc-verify-power:fa_1".to_string()
            ]
        );
    }
}
