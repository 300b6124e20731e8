use super::deck::{self, INPUT_SLEW_SHARE, PathDeck};
use super::prepare::{Prepare, Prepared, boundary, prepare, templates};
use super::spread::defined_errors;
use super::{Folders, Outcome, StageTiming, Timed};
use crate::characterize::{SETTLED_FRACTION, STEP_FRACTION, Setting, step_too_coarse, stopped_early};
use crate::config::Config;
use crate::designs;
use crate::error::{Error, Result, read_text};
use crate::flow::{short, worker_pool};
use crate::model::{Edge, Header};
use crate::spice::Simulator;
use rayon::prelude::*;
use std::collections::BTreeMap;

/// Crossings of every path net that one run printed, s
#[derive(Debug)]
struct Crossings {
    middle: Vec<f64>,
    /// rail to rail, from the slew levels
    edges: Vec<f64>,
}

fn crossings(
    values: &[f64],
    deck: &PathDeck,
    setting: &Setting,
    header: &Header,
    vdd: f64,
) -> std::result::Result<Crossings, String> {
    let (&end_time, nodes) = values.split_first().ok_or("the run printed nothing")?;
    if let Some(message) = stopped_early(end_time, setting) {
        return Err(message);
    }
    let mut middle = Vec::new();
    let mut edges = Vec::new();
    for (k, (chunk, edge)) in nodes.chunks(deck::PER_NODE).zip(&deck.edges).enumerate() {
        let [at, first, last, settled] = chunk[..] else {
            return Err(format!("p{k}: too few values"));
        };
        let rail = match edge {
            Edge::Rise => vdd,
            Edge::Fall => 0.0,
        };
        if (settled - rail).abs() > SETTLED_FRACTION * vdd {
            return Err(format!(
                "path net p{k} ends at {settled:.4} V, short of its {} rail",
                edge.name()
            ));
        }
        middle.push(at);
        edges.push((last - first).abs() / header.slew_span(*edge));
    }
    if middle.len() != deck.edges.len() {
        return Err("too few crossings".to_string());
    }

    // the ramp at the transition that OpenSTA reports at the input port
    let slew = edges[0] * header.slew_span(deck.edges[0]) / header.slew_derate_from_library * 1e9;
    let reported = deck.input_slew_ns;
    if (slew - reported).abs() > INPUT_SLEW_SHARE * reported {
        return Err(format!(
            "the input switches with a {slew:.6} ns transition, where OpenSTA reports {reported:.6} ns"
        ));
    }
    Ok(Crossings { middle, edges })
}

/// Every design at every point where it is mapped
pub fn run_all(config: &Config, folders: &Folders, workers: usize) -> Result<Vec<(String, String, Outcome)>> {
    let designs = designs::designs(&folders.designs)?;
    let boundary = boundary(&read_text(&folders.scripts.join("sta_constraints.tcl"))?).map_err(Error::Config)?;
    let mut jobs = Vec::new();
    for design in &designs {
        for point in &config.points {
            jobs.push((design, point));
        }
    }

    // OpenSTA, one run a worker
    let pool = worker_pool(workers)?;
    let prepared: Vec<Prepare> = pool.install(|| {
        jobs.par_iter()
            .map(|(design, point)| prepare(config, design, point, folders, &boundary))
            .collect::<Result<Vec<_>>>()
    })?;

    // ngspice, one deck a worker, with one rerun at a finer step
    let simulator = Simulator::new(
        &folders.build.join("paths").join("run"),
        &folders.build.join("cache"),
        &config.kit.models,
        workers,
    )?;
    let templates = templates(&folders.decks)?;
    let decks: Vec<&Prepared> = prepared
        .iter()
        .flat_map(|p| match p {
            Prepare::Decks(d) => d.iter().collect(),
            Prepare::Withheld(_) => Vec::new(),
        })
        .collect();
    let mut settings: Vec<Setting> = decks.iter().map(|p| p.deck.setting).collect();
    let mut measured: Vec<Option<Crossings>> = decks.iter().map(|_| None).collect();
    for round in 0..2 {
        let open: Vec<usize> = (0..decks.len()).filter(|k| measured[*k].is_none()).collect();
        let mut runs = Vec::new();
        for &k in &open {
            let p = decks[k];
            let tag = format!(
                "{}_{}_r{round}",
                p.design,
                p.deck
                    .circuit
                    .path
                    .file_stem()
                    .map_or(String::new(), |s| s.to_string_lossy().into_owned())
            );
            let run = deck::run(&p.deck, &tag, &settings[k], &p.header, p.vdd, &templates).map_err(Error::Other)?;
            runs.push((p.deck.circuit.clone(), run));
        }
        let outcomes = simulator.run_each(&runs, "paths")?;
        for (&k, (_, values)) in open.iter().zip(outcomes) {
            let p = decks[k];
            let found = crossings(&values, &p.deck, &settings[k], &p.header, p.vdd)
                .map_err(|m| Error::Other(format!("{} at {}, path {}: {m}", p.design, p.point, p.rank)))?;
            let shortest = found.edges.iter().copied().fold(f64::INFINITY, f64::min);
            if step_too_coarse(settings[k].step, shortest) {
                if round == 1 {
                    return Err(Error::Other(format!(
                        "{} at {}, path {}: the step is still coarser than the edges after a rerun",
                        p.design, p.point, p.rank
                    )));
                }
                settings[k].step = STEP_FRACTION * shortest;
            } else {
                measured[k] = Some(found);
            }
        }
        if measured.iter().all(Option::is_some) {
            break;
        }
    }
    simulator.finish()?;

    // both tools per path
    let mut timed: BTreeMap<(String, String), Vec<Timed>> = BTreeMap::new();
    for ((p, found), setting) in decks.iter().zip(measured).zip(&settings) {
        let found = found.expect("every deck measured");
        let ordinary = p.kept.stages().map_err(Error::Other)?;
        let retimed = p.retimed.stages().map_err(Error::Other)?;
        let stages = p
            .deck
            .stages
            .iter()
            .enumerate()
            .map(|(k, s)| StageTiming {
                instance: s.stage.instance.clone(),
                cell: s.stage.cell.clone(),
                input: s.stage.input.clone(),
                input_edge: s.stage.input_edge,
                output: s.stage.output.clone(),
                output_edge: s.stage.output_edge,
                ordinary_ns: ordinary[k].delay_ns,
                retimed_ns: retimed[k].delay_ns,
                ngspice_ns: (found.middle[k + 1] - found.middle[k]) * 1e9,
            })
            .collect::<Vec<_>>();
        defined_errors(&stages)
            .map_err(|m| Error::Other(format!("{} at {}, path {}: {m}", p.design, p.point, p.rank)))?;
        let last = found.middle.len() - 1;
        timed
            .entry((p.design.clone(), p.point.clone()))
            .or_default()
            .push(Timed {
                design: p.design.clone(),
                point: p.point.clone(),
                rank: p.rank,
                startpoint: p.kept.startpoint.clone(),
                start_edge: p.kept.points[0].edge,
                endpoint: p.kept.endpoint.clone(),
                end_edge: p.kept.points[p.kept.points.len() - 1].edge,
                ordinary_ns: p.kept.arrival_ns,
                retimed_ns: p.retimed.arrival_ns,
                ngspice_ns: (found.middle[last] - found.middle[0]) * 1e9,
                stages,
                fanouts: p.deck.fanouts.len(),
                switching: p
                    .deck
                    .fanouts
                    .iter()
                    .filter(|f| !f.switching.is_empty())
                    .map(|f| format!("{} {}", f.instance, short(&f.cell)))
                    .collect(),
                step_s: setting.step,
            });
    }

    // outcomes in job order
    let mut outcomes = Vec::new();
    for ((design, point), prepare) in jobs.iter().zip(prepared) {
        let outcome = match prepare {
            Prepare::Withheld(why) => Outcome::Withheld(why),
            Prepare::Decks(_) => Outcome::Timed(
                timed
                    .remove(&(design.name.clone(), point.name.clone()))
                    .unwrap_or_default(),
            ),
        };
        outcomes.push((design.name.clone(), point.name.clone(), outcome));
    }
    Ok(outcomes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn two_nets() -> PathDeck {
        PathDeck {
            circuit: crate::spice::Circuit {
                path: PathBuf::from("t.sp"),
                text: String::new(),
                includes: Vec::new(),
            },
            stages: Vec::new(),
            fanouts: Vec::new(),
            edges: vec![Edge::Rise, Edge::Fall],
            setting: Setting {
                step: 1e-12,
                stop: 2e-9,
            },
            loads: Vec::new(),
            input_slew_ns: 0.1,
        }
    }

    /// A 0.1 ns input from 20 to 80%, and p1 falling to `settled`
    fn printed(end: f64, input_slew: f64, settled: f64) -> Vec<f64> {
        vec![
            end,
            93e-12,
            10e-12,
            10e-12 + input_slew,
            1.8,
            150e-12,
            140e-12,
            160e-12,
            settled,
        ]
    }

    #[test]
    fn a_deck_must_reach_its_stop_settle_and_switch_its_input_as_opensta_does() {
        let deck = two_nets();
        let header = Header::sky130_hd();
        let read = |values: &[f64]| crossings(values, &deck, &deck.setting, &header, 1.8);
        let found = read(&printed(2e-9, 100e-12, 0.0)).unwrap();
        assert_eq!(found.middle, [93e-12, 150e-12]);
        assert!((found.edges[1] - 20e-12 / 0.6).abs() < 1e-18);

        // settled within 2% of the supply either side of the rail
        assert!(read(&printed(2e-9, 100e-12, 0.0359)).is_ok());
        assert!(
            read(&printed(2e-9, 100e-12, 0.0361))
                .unwrap_err()
                .contains("short of its fall rail")
        );
        assert!(read(&printed(2e-9, 100e-12, -0.0361)).is_err());

        // the input transition within 1%
        assert!(read(&printed(2e-9, 100.9e-12, 0.0)).is_ok());
        assert!(
            read(&printed(2e-9, 101.1e-12, 0.0))
                .unwrap_err()
                .contains("input switches")
        );
        assert!(read(&printed(2e-9, 98.9e-12, 0.0)).is_err());

        // stopped early, or too few values
        assert!(read(&printed(1.9e-9, 100e-12, 0.0)).unwrap_err().contains("stopped"));
        assert!(read(&printed(2e-9, 100e-12, 0.0)[..6]).is_err());
        assert!(read(&[]).is_err());
    }
}
