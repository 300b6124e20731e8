use crate::characterize::step_check::Quantity;
use crate::characterize::{ArcDelay, Characterizer, Delay, Job};
use crate::config::{CellSpec, Config, kit_point};
use crate::error::{Error, Result, write_text};
use crate::flow::{short, worker_pool};
use crate::kit::{self, Kit};
use crate::model::{Edge, Header, Point};
use crate::spice::Simulator;
use rayon::prelude::*;
use std::path::Path;

// Sweep of the low-supply choice
pub const SUPPLIES: [f64; 7] = [0.9, 1.0, 1.1, 1.2, 1.4, 1.6, 1.8];
pub const TEMPERATURES: [f64; 3] = [-40.0, 25.0, 125.0];
pub const CHOSEN_SUPPLY: f64 = 1.2;
pub const PROCESS: &str = "tt";

// Each arc runs at a 0.1 ns rail-to-rail ramp and 10 fF
pub const RAMP_NS: f64 = 0.1;
pub const LOAD_PF: f64 = 0.010;

/// Cell, pin, and what holds the other inputs, which is the pin's one sensitising state
pub const ARCS: [(&str, &str, &str); 2] = [
    ("sky130_fd_sc_hd__nand3_4", "A", "B = C = 1"),
    ("sky130_fd_sc_hd__inv_1", "A", "no other input"),
];

/// The slew whose ramp takes `RAMP_NS` from rail to rail
pub fn slew(header: &Header, edge: Edge) -> f64 {
    RAMP_NS * header.slew_span(edge) / header.slew_derate_from_library
}

/// How an edge's delay moves from the coldest to the hottest point
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Trend {
    Faster,
    Slower,
    Level,
    ChangesSign,
    NotSwitching,
}

impl Trend {
    pub fn words(self) -> &'static str {
        match self {
            Trend::Faster => "faster",
            Trend::Slower => "slower",
            Trend::Level => "no change beyond the bounds",
            Trend::ChangesSign => "changes sign",
            Trend::NotSwitching => "does not switch at every temperature",
        }
    }
}

/// How far a delay may move without counting, in ns. A single pair of steps can agree by
/// chance, so the bound is never below the step check's limit of 0.5 ps or 0.1%.
pub fn bound(delay: &Delay) -> f64 {
    delay.resolution_ns.max(Quantity::Delay.limit(delay.delay_ns))
}

/// The trend of one edge over rising temperature. A step between neighbouring temperatures
/// counts only where it exceeds the sum of the two points' bounds.
pub fn trend(delays: &[Option<Delay>]) -> std::result::Result<Trend, String> {
    // every figure a number
    for delay in delays.iter().flatten() {
        if !(delay.delay_ns.is_finite() && delay.resolution_ns.is_finite() && delay.resolution_ns >= 0.0) {
            return Err(format!(
                "a delay of {} ns with a resolution of {} ns cannot be judged",
                delay.delay_ns, delay.resolution_ns
            ));
        }
    }
    if delays.len() < 2 {
        return Err(format!("a trend needs two temperatures, not {}", delays.len()));
    }
    if delays.iter().any(Option::is_none) {
        return Ok(Trend::NotSwitching);
    }

    // signs of the steps
    let delays: Vec<Delay> = delays.iter().flatten().copied().collect();
    let mut up = false;
    let mut down = false;
    for pair in delays.windows(2) {
        let change = pair[1].delay_ns - pair[0].delay_ns;
        if change.abs() > bound(&pair[0]) + bound(&pair[1]) {
            up |= change > 0.0;
            down |= change < 0.0;
        }
    }
    Ok(match (up, down) {
        (true, true) => Trend::ChangesSign,
        (true, false) => Trend::Slower,
        (false, true) => Trend::Faster,
        (false, false) => Trend::Level,
    })
}

/// One cell's output edge at one supply, over the temperatures
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: String,
    pub output_edge: Edge,
    pub vdd: f64,
    pub delays: Vec<Option<Delay>>,
}

/// Both edges of one cell's arc at one point, with one ngspice worker in the run folder
/// `build/supply/POINT/CELL`
#[allow(clippy::too_many_arguments)]
pub fn point_delays(
    config: &Config,
    kit: &Kit,
    point: &Point,
    cell: &CellSpec,
    pin: &str,
    build: &Path,
    netlists: &Path,
    decks: &Path,
) -> Result<[ArcDelay; 2]> {
    let folder = build.join("supply").join(&point.name).join(&cell.name);
    let job = Job::new(config, kit, point, cell, netlists, decks, folder.join("decks"));
    let simulator = Simulator::new(&folder.join("run"), &build.join("cache"), &config.kit.models, 1)?;
    let mut characterizer = Characterizer::new(&job, &simulator)?;
    let rise = characterizer.arc_delay(pin, Edge::Rise, slew(&kit.header, Edge::Rise), LOAD_PF)?;
    let fall = characterizer.arc_delay(pin, Edge::Fall, slew(&kit.header, Edge::Fall), LOAD_PF)?;
    simulator.finish()?;
    Ok([rise, fall])
}

/// Runs every arc at every supply and temperature, one cell point a worker.
pub fn sweep(config: &Config, build: &Path, netlists: &Path, decks: &Path, workers: usize) -> Result<Vec<Row>> {
    // kit header and the study points
    let cells: Vec<String> = ARCS.iter().map(|(cell, _, _)| cell.to_string()).collect();
    let kit = kit::read(&config.kit.liberty, &config.kit.lef, &cells)?;
    let mut jobs = Vec::new();
    for (cell, pin, _) in ARCS {
        for vdd in SUPPLIES {
            for temp in TEMPERATURES {
                let point = kit_point(PROCESS, vdd, temp)
                    .ok_or_else(|| Error::Other(format!("no point name for {vdd} V and {temp} C")))?;
                jobs.push((cell, pin, point));
            }
        }
    }

    // one cell point a worker, one ngspice thread each
    let pool = worker_pool(workers)?;
    let results: Vec<(Point, String, [ArcDelay; 2])> = pool.install(|| {
        jobs.par_iter()
            .map(|(cell, pin, point)| {
                let spec = config.cell(cell)?;
                let arcs = point_delays(config, &kit, point, spec, pin, build, netlists, decks)?;
                Ok((point.clone(), spec.name.clone(), arcs))
            })
            .collect::<Result<Vec<_>>>()
    })?;

    // rows by cell, edge and supply
    let mut rows = Vec::new();
    for (cell, _, _) in ARCS {
        for output_edge in [Edge::Rise, Edge::Fall] {
            for vdd in SUPPLIES {
                let delays = TEMPERATURES
                    .iter()
                    .map(|&temp| {
                        results
                            .iter()
                            .find(|(point, name, _)| name == cell && point.vdd == vdd && point.temp == temp)
                            .and_then(|(_, _, arcs)| arcs.iter().find(|a| a.output_edge == output_edge))
                            .map(|arc| arc.delay)
                            .ok_or_else(|| {
                                Error::Other(format!("{cell} has no {} edge at {vdd} V", output_edge.name()))
                            })
                    })
                    .collect::<Result<Vec<_>>>()?;
                rows.push(Row {
                    cell: cell.to_string(),
                    output_edge,
                    vdd,
                    delays,
                });
            }
        }
    }
    Ok(rows)
}

/// The report, which names the run that made it
pub fn report(rows: &[Row], commit: &str, command: &str) -> std::result::Result<String, String> {
    let mut text = String::new();
    text.push_str("<!-- Generated by uxtc supply-sweep from ngspice runs -->\n");
    text.push_str("# Supply sweep\n\n");
    text.push_str(&format!(
        "Run at commit {commit} with `{command}`.\n\n\
         We simulate the arc from A to Y of nand3_4 (B = C = 1) and of inv_1 at each supply and \
         temperature, from decks that the characteriser's own deck builder writes, under the step \
         and window rules of the tables. The input ramp takes {RAMP_NS} ns from rail to rail, and \
         Y carries {} fF. Each delay is taken from 50% of the input to 50% of the output. Its \
         resolution is how far it moves between the coarsest step that the rules accept and half \
         of that step. A change between two temperatures counts only where it exceeds the sum of \
         their bounds, and the bound of a delay is the larger of its resolution and the step \
         check's limit of 0.5 ps or 0.1%. Where the output does not cross its last slew threshold by the stop \
         of the last pilot run, the table says \"not switching\" and gives no delay.\n\n",
        LOAD_PF * 1000.0
    ));

    // delay table
    text.push_str("## Delays\n\n");
    let heads: Vec<String> = TEMPERATURES.iter().map(|t| format!("{t} C (ps)")).collect();
    text.push_str(&format!(
        "| cell | output edge | supply (V) | {} | largest resolution (ps) | from -40 to 125 C |\n",
        heads.join(" | ")
    ));
    text.push_str(&format!("|---|---|---|{}---|---|\n", "---|".repeat(TEMPERATURES.len())));
    for row in rows {
        let cells: Vec<String> = row
            .delays
            .iter()
            .map(|d| match d {
                Some(d) => format!("{:.1}", d.delay_ns * 1000.0),
                None => "not switching".to_string(),
            })
            .collect();
        let resolution = row
            .delays
            .iter()
            .flatten()
            .map(|d| d.resolution_ns * 1000.0)
            .fold(0.0, f64::max);
        text.push_str(&format!(
            "| {} | {} | {:.2} | {} | {:.2} | {} |\n",
            short(&row.cell),
            row.output_edge.name(),
            row.vdd,
            cells.join(" | "),
            resolution,
            trend(&row.delays)?.words()
        ));
    }

    // the points that do not switch
    let stuck: Vec<String> = rows
        .iter()
        .flat_map(|row| {
            row.delays
                .iter()
                .zip(TEMPERATURES)
                .filter(|(d, _)| d.is_none())
                .map(move |(_, t)| {
                    format!(
                        "{} {} at {}",
                        short(&row.cell),
                        row.output_edge.name(),
                        kit_point(PROCESS, row.vdd, t).map(|p| p.name).unwrap_or_default()
                    )
                })
        })
        .collect();
    if !stuck.is_empty() {
        text.push_str(&format!("\nNot switching within its window: {}.\n", stuck.join(", ")));
    }

    // the chosen supply
    text.push_str(&format!("\n## At {CHOSEN_SUPPLY:.2} V\n\n"));
    let mut inverted = Vec::new();
    for row in rows.iter().filter(|r| r.vdd == CHOSEN_SUPPLY) {
        let trend = trend(&row.delays)?;
        text.push_str(&format!(
            "- {} {}: {} from -40 to 125 C.\n",
            short(&row.cell),
            row.output_edge.name(),
            trend.words()
        ));
        if trend == Trend::Faster {
            inverted.push(format!("{} {}", short(&row.cell), row.output_edge.name()));
        }
    }
    if inverted.is_empty() {
        text.push_str(&format!(
            "\nAt {CHOSEN_SUPPLY:.2} V no edge of these cells gets faster from -40 to 125 C, so this \
             sweep does not show temperature inversion there. The point list is locked and stays \
             as it is.\n"
        ));
    } else {
        text.push_str(&format!(
            "\nAt {CHOSEN_SUPPLY:.2} V temperature inversion shows in {}.\n",
            inverted.join(" and ")
        ));
    }
    Ok(text)
}

/// Runs the sweep and writes the report.
#[allow(clippy::too_many_arguments)]
pub fn write_report(
    config: &Config,
    build: &Path,
    netlists: &Path,
    decks: &Path,
    workers: usize,
    output: &Path,
    commit: &str,
    command: &str,
) -> Result<()> {
    let rows = sweep(config, build, netlists, decks, workers)?;
    let text = report(&rows, commit, command).map_err(Error::Other)?;
    write_text(output, &text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn delay(ps: f64, resolution_ps: f64) -> Option<Delay> {
        Some(Delay {
            delay_ns: ps / 1000.0,
            resolution_ns: resolution_ps / 1000.0,
        })
    }

    #[test]
    fn a_step_counts_only_past_the_sum_of_the_resolutions() {
        // resolutions of 3 and 4 ps near 2 ns, above the 2 ps limit there
        assert_eq!(trend(&[delay(2000.0, 3.0), delay(2007.01, 4.0)]), Ok(Trend::Slower));
        assert_eq!(trend(&[delay(2000.0, 3.0), delay(2006.99, 4.0)]), Ok(Trend::Level));
        assert_eq!(trend(&[delay(2000.0, 3.0), delay(1992.99, 4.0)]), Ok(Trend::Faster));
        assert_eq!(trend(&[delay(2000.0, 3.0), delay(1993.01, 4.0)]), Ok(Trend::Level));
    }

    #[test]
    fn a_resolution_below_the_step_check_limit_counts_as_the_limit() {
        // 0.5 ps each near 100 ps, whatever the measured resolution
        assert_eq!(trend(&[delay(100.0, 0.01), delay(101.01, 0.02)]), Ok(Trend::Slower));
        assert_eq!(trend(&[delay(100.0, 0.02), delay(100.99, 0.01)]), Ok(Trend::Level));
        assert_eq!(trend(&[delay(100.0, 0.01), delay(98.99, 0.02)]), Ok(Trend::Faster));
        assert_eq!(trend(&[delay(100.0, 0.02), delay(99.01, 0.01)]), Ok(Trend::Level));
        assert!((bound(&delay(100.0, 0.01).unwrap()) - 0.0005).abs() < 1e-12);
    }

    #[test]
    fn a_series_that_falls_then_rises_changes_sign() {
        let series = [delay(289.0, 0.1), delay(179.0, 0.1), delay(190.0, 0.1)];
        assert_eq!(trend(&series), Ok(Trend::ChangesSign));
        let reversed = [delay(190.0, 0.1), delay(179.0, 0.1), delay(289.0, 0.1)];
        assert_eq!(trend(&reversed), Ok(Trend::ChangesSign));
        // a step within its resolution leaves the trend to the other
        let monotonic = [delay(289.0, 0.1), delay(179.0, 0.1), delay(179.15, 0.1)];
        assert_eq!(trend(&monotonic), Ok(Trend::Faster));
    }

    #[test]
    fn a_point_that_does_not_switch_is_no_delay() {
        assert_eq!(
            trend(&[None, delay(179.0, 0.1), delay(119.0, 0.1)]),
            Ok(Trend::NotSwitching)
        );
        let row = Row {
            cell: "sky130_fd_sc_hd__nand3_4".into(),
            output_edge: Edge::Rise,
            vdd: 0.9,
            delays: vec![None, delay(2300.0, 1.0), delay(900.0, 1.0)],
        };
        let text = report(&[row], "abc", "uxtc supply-sweep").unwrap();
        assert!(
            text.contains("| nand3_4 | rise | 0.90 | not switching | 2300.0 | 900.0 |"),
            "{text}"
        );
        assert!(
            text.contains("Not switching within its window: nand3_4 rise at tt_n40C_0v90."),
            "{text}"
        );
        assert!(text.starts_with("<!-- Generated by uxtc supply-sweep"));
        assert!(text.contains("Run at commit abc with `uxtc supply-sweep`."));
    }

    #[test]
    fn each_edge_takes_the_slew_of_a_tenth_of_a_nanosecond_ramp() {
        let mut header = Header::sky130_hd();
        assert!((slew(&header, Edge::Rise) - 0.06).abs() < 1e-12);

        // a fall span of 70% under a derate of 0.5
        header.slew_lower_threshold_pct_fall = 10.0;
        header.slew_derate_from_library = 0.5;
        assert!((slew(&header, Edge::Fall) - 0.14).abs() < 1e-12);
        assert!((slew(&header, Edge::Rise) - 0.12).abs() < 1e-12);
    }

    #[test]
    fn the_table_gives_the_largest_resolution_of_a_row_in_either_order() {
        let row = |delays| Row {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            output_edge: Edge::Fall,
            vdd: 1.4,
            delays,
        };
        let rows = [
            row(vec![delay(83.9, 0.3), delay(87.7, 0.1), delay(92.8, 0.2)]),
            row(vec![delay(83.9, 0.1), delay(87.7, 0.2), delay(92.8, 0.3)]),
        ];
        let text = report(&rows, "abc", "uxtc supply-sweep").unwrap();
        assert_eq!(
            text.matches("| 83.9 | 87.7 | 92.8 | 0.30 | slower |").count(),
            2,
            "{text}"
        );
    }

    #[test]
    fn a_figure_that_is_not_a_number_or_a_short_series_fails() {
        assert!(trend(&[delay(f64::NAN, 0.1), delay(100.0, 0.1)]).is_err());
        assert!(trend(&[delay(100.0, f64::INFINITY), delay(100.0, 0.1)]).is_err());
        assert!(trend(&[delay(100.0, -0.1), delay(100.0, 0.1)]).is_err());
        assert!(trend(&[delay(100.0, 0.1)]).is_err());
        assert!(trend(&[]).is_err());
    }

    #[test]
    fn the_chosen_supply_says_plainly_whether_an_edge_inverts() {
        let row = |edge, delays| Row {
            cell: "sky130_fd_sc_hd__nand3_4".into(),
            output_edge: edge,
            vdd: CHOSEN_SUPPLY,
            delays,
        };
        let inverting = [
            row(
                Edge::Rise,
                vec![delay(289.0, 0.1), delay(179.0, 0.1), delay(119.0, 0.1)],
            ),
            row(
                Edge::Fall,
                vec![delay(134.0, 0.1), delay(140.0, 0.1), delay(148.0, 0.1)],
            ),
        ];
        let text = report(&inverting, "abc", "uxtc supply-sweep").unwrap();
        assert!(text.contains("temperature inversion shows in nand3_4 rise."), "{text}");
        let none = [row(
            Edge::Fall,
            vec![delay(134.0, 0.1), delay(140.0, 0.1), delay(148.0, 0.1)],
        )];
        let text = report(&none, "abc", "uxtc supply-sweep").unwrap();
        assert!(text.contains("does not show temperature inversion there"), "{text}");
    }
}
