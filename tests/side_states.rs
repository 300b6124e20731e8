mod common;
#[path = "common/library.rs"]
mod library;

use common::{ngspice, second_simulation};
use library::{SLEW, VDD, built_cell, built_sidecar, holds_capacitance, library_cell, number, relative, sidecar_table};
use serde_json::Value;
use std::path::Path;
use std::sync::OnceLock;
use uxtempcorrelate::model::Table;

// The fourth load of the kit's index of X of mux2_2
const MUX_LOAD: f64 = 0.0121975;

/// B1's pin capacitance is the mean over its three side states of the input charge over a
/// full swing at the reference point, rise and fall apart.
#[test]
fn a21oi_1_b1_capacitance_is_the_mean_over_its_states() {
    let cell = library_cell();
    let pin = cell.inputs.iter().find(|p| p.name == "B1").expect("pin B1");
    let charges = second_simulation("a21oi_1_b1_capacitance.sp", "CHARGE", 2 * B1_FALL.states.len());
    let picofarads: Vec<f64> = charges.iter().map(|q| q.abs() / VDD * 1e12).collect();
    let rise: Vec<f64> = picofarads.iter().step_by(2).copied().collect();
    let fall: Vec<f64> = picofarads.iter().skip(1).step_by(2).copied().collect();
    let mean = |v: &[f64]| v.iter().sum::<f64>() / v.len() as f64;
    let (rise_mean, fall_mean) = (mean(&rise), mean(&fall));
    eprintln!(
        "B1 charge over the swing in the states {:?} of A1 and A2: rise {rise:?} pF, mean {rise_mean} against {}; fall {fall:?} pF, mean {fall_mean} against {}",
        B1_FALL.states, pin.rise_capacitance, pin.fall_capacitance
    );

    // The three states and both edges of B1 come within 0.02% of each other in this deck,
    // so no bound that the two simulations can hold sees a mean taken wrongly or a swapped
    // edge here. 0.05% holds the scale of the figure, a factor of 2 among others.
    holds_capacitance(pin, rise_mean, fall_mean, 0.0005);
}

/// A0 of mux2_2 switches X with S low, with A1 low or high. Its internal_power group holds
/// the mean of the two states, and its pin capacitance the mean of their input charges.
#[test]
fn mux2_2_a0_energy_is_the_mean_over_its_states() {
    let cell = built_cell("UXTC_SECOND_MUX", "mux2_2");
    let power = cell.outputs[0]
        .internal_power
        .iter()
        .find(|p| p.related_pin == "A0")
        .expect("an A0 internal_power");
    for table in [&power.rise_power, &power.fall_power] {
        assert!(
            table.index_1.contains(&SLEW) && table.index_2.contains(&MUX_LOAD),
            "{SLEW} ns and {MUX_LOAD} pF are no grid point of {table:?}"
        );
    }
    let pin = cell.inputs.iter().find(|p| p.name == "A0").expect("pin A0");

    let [
        low_rise,
        low_rise_charge,
        low_fall,
        low_fall_charge,
        high_rise,
        high_rise_charge,
        high_fall,
        high_fall_charge,
    ] = second_simulation("mux2_2_a0_states.sp", "STATES", 8)[..]
    else {
        unreachable!()
    };
    // The load's C V^2 leaves the supply on the rising edge and is not internal energy.
    let load_pj = MUX_LOAD * VDD * VDD;
    let rise = [low_rise * 1e12 - load_pj, high_rise * 1e12 - load_pj];
    let fall = [low_fall * 1e12, high_fall * 1e12];
    let rise_mean = 0.5 * (rise[0] + rise[1]);
    let fall_mean = 0.5 * (fall[0] + fall[1]);
    let rise_power = power.rise_power.interpolate(SLEW, MUX_LOAD);
    let fall_power = power.fall_power.interpolate(SLEW, MUX_LOAD);
    eprintln!(
        "A0 to X with A1 low and high: rise {rise:?} pJ, mean {rise_mean} against {rise_power}; fall {fall:?} pJ, mean {fall_mean} against {fall_power}"
    );

    // The two states differ by 12% on the rise and 3% on the fall, so 0.5% fails a table
    // that took either state alone, the slower one among them, as well as a swapped edge or
    // a factor of 2.
    assert!(
        relative(rise_power, rise_mean) < 0.005,
        "rise_power {rise_power} against {rise_mean}"
    );
    assert!(
        relative(fall_power, fall_mean) < 0.005,
        "fall_power {fall_power} against {fall_mean}"
    );

    let picofarads = |q: f64| q.abs() / VDD * 1e12;
    let rise_pf = 0.5 * (picofarads(low_rise_charge) + picofarads(high_rise_charge));
    let fall_pf = 0.5 * (picofarads(low_fall_charge) + picofarads(high_fall_charge));
    eprintln!(
        "A0 charge over the swing: rise {} and {} pF, mean {rise_pf} against {}; fall {} and {} pF, mean {fall_pf} against {}",
        picofarads(low_rise_charge),
        picofarads(high_rise_charge),
        pin.rise_capacitance,
        picofarads(low_fall_charge),
        picofarads(high_fall_charge),
        pin.fall_capacitance
    );
    // Rise and fall differ by 0.3%, and the two falling states by 0.2%, so 0.05% fails a
    // swapped edge and a fall taken from one state alone.
    holds_capacitance(pin, rise_pf, fall_pf, 0.0005);
}

/// One input edge of a cell in each of its side states over the whole grown grid of one
/// timing table. Pins carry the library's names, and each state gives the levels of
/// `sides`, in the sidecar's order.
struct Sweep {
    cell: &'static str,
    library: &'static str,
    sidecar: &'static str,
    inputs: &'static [&'static str],
    output: &'static str,
    pin: &'static str,
    sides: [&'static str; 2],
    states: &'static [[bool; 2]],
    input_edge: &'static str,
    output_edge: &'static str,
    /// output edge time without a load and per pF of load, in ns, for the stop time
    unloaded_ns: f64,
    ns_per_pf: f64,
}

const B1_FALL: Sweep = Sweep {
    cell: "a21oi_1",
    library: "UXTC_SECOND_LIBRARY",
    sidecar: "UXTC_SECOND_SIDECAR",
    inputs: &["A1", "A2", "B1"],
    output: "Y",
    pin: "B1",
    sides: ["A1", "A2"],
    states: &[[false, false], [false, true], [true, false]],
    input_edge: "fall",
    output_edge: "rise",
    unloaded_ns: 0.1,
    ns_per_pf: 20.0,
};

// The Y rise table of B1 is set by one state at every entry. A0 of mux2_2 takes its delays
// and most of its transitions from different states, which the counts must show.
const A0_RISE: Sweep = Sweep {
    cell: "mux2_2",
    library: "UXTC_SECOND_MUX",
    sidecar: "UXTC_SECOND_MUX_SIDECAR",
    inputs: &["A0", "A1", "S"],
    output: "X",
    pin: "A0",
    sides: ["A1", "S"],
    states: &[[false, false], [true, false]],
    input_edge: "rise",
    output_edge: "rise",
    unloaded_ns: 0.2,
    ns_per_pf: 8.0,
};

/// Delay and transition of every state of a sweep, in ns, as `[state][slew][load]`.
struct Grid {
    slews: Vec<f64>,
    loads: Vec<f64>,
    delay: Vec<Vec<Vec<f64>>>,
    transition: Vec<Vec<Vec<f64>>>,
}

impl Sweep {
    fn cell_model(&self) -> uxtempcorrelate::model::CellModel {
        built_cell(self.library, self.cell)
    }

    /// The delay and transition tables of the sweep's pin and output edge in our library.
    fn tables(&self, cell: &uxtempcorrelate::model::CellModel) -> (Table, Table) {
        let arc = cell.outputs[0]
            .arcs
            .iter()
            .find(|a| a.related_pin == self.pin)
            .unwrap_or_else(|| panic!("a {} arc", self.pin));
        match self.output_edge {
            "rise" => (arc.cell_rise.clone(), arc.rise_transition.clone()),
            _ => (arc.cell_fall.clone(), arc.fall_transition.clone()),
        }
    }

    /// The sidecar's record of one state in the sweep's table.
    fn record<'a>(&self, table: &'a Value, state: usize) -> &'a Value {
        let levels = self.states[state];
        table["states"]
            .as_array()
            .expect("states")
            .iter()
            .find(|r| r["state"][self.sides[0]] == levels[0] && r["state"][self.sides[1]] == levels[1])
            .unwrap_or_else(|| panic!("no state {:?} at {levels:?}", self.sides))
    }

    /// The sweep's state that a sidecar field names.
    fn named(&self, table: &Value, field: &str) -> usize {
        (0..self.states.len())
            .find(|&s| {
                let levels = self.states[s];
                table[field][self.sides[0]] == levels[0] && table[field][self.sides[1]] == levels[1]
            })
            .unwrap_or_else(|| panic!("{field} {} is no state of {}", table[field], self.pin))
    }

    /// Simulates the sweep from a deck written here, which shares only the netlist and the
    /// models with the characteriser.
    fn simulate(&self) -> Grid {
        let (delay_table, _) = self.tables(&self.cell_model());
        let (slews, loads) = (delay_table.index_1, delay_table.index_2);
        let name = format!("sky130_fd_sc_hd__{}", self.cell);
        let lower = |pin: &str| pin.to_lowercase();
        let (from, to) = if self.input_edge == "rise" {
            (0.0, VDD)
        } else {
            (VDD, 0.0)
        };

        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
        let sources: String = self
            .inputs
            .iter()
            .map(|p| {
                let level = if *p == self.pin {
                    format!("pwl(0 {from} 1n {to})")
                } else {
                    "0".to_string()
                };
                format!("v{} {} 0 {level}\n", lower(p), lower(p))
            })
            .collect();
        let ports: Vec<String> = self.inputs.iter().map(|p| lower(p)).collect();
        let mut deck = format!(
            "* Second simulation of {name}, {} {} to {} {}, every side state, at tt_025C_1v80
.lib \"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice\" tt
.include \"{}\"
.temp 25
vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
{sources}x1 {} vgnd_node vnb_node vpb_node vpwr_node {} {name}
c1 {} 0 1f
.control
",
            self.pin,
            self.input_edge,
            self.output,
            self.output_edge,
            root.join(format!("tests/cases/{name}.spice")).display(),
            ports.join(" "),
            lower(self.output),
            lower(self.output),
        );
        let (pin, output) = (lower(self.pin), lower(self.output));
        for (s, levels) in self.states.iter().enumerate() {
            for (i, slew) in slews.iter().enumerate() {
                for (j, load) in loads.iter().enumerate() {
                    let ramp = slew / 0.6;
                    let stop = 0.2 + ramp + 12.0 * (self.unloaded_ns + self.ns_per_pf * load);
                    for (side, level) in self.sides.iter().zip(levels) {
                        deck.push_str(&format!(
                            "alter v{} dc {}\n",
                            lower(side),
                            if *level { VDD } else { 0.0 }
                        ));
                    }
                    deck.push_str(&format!(
                        "alter @v{pin}[pwl] = [ 0 {from} 0.1n {from} {}n {to} ]
alter c1 {load}p
tran 1p {stop}n 0 1p
meas tran delay trig v({pin}) val=0.9 {}=1 targ v({output}) val=0.9 {}=1
meas tran lower when v({output})=0.36 {}=1
meas tran upper when v({output})=1.44 {}=1
let transition = abs(upper - lower)
echo \"STATE {s} {i} {j} $&delay $&transition\"
destroy all
",
                        0.1 + ramp,
                        self.input_edge,
                        self.output_edge,
                        self.output_edge,
                        self.output_edge
                    ));
                }
            }
        }
        deck.push_str(".endc\n.end\n");

        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("sweep_{}_{}", self.cell, self.pin));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n").unwrap();
        std::fs::write(folder.join("states.sp"), &deck).unwrap();
        let text = ngspice(&folder, "states.sp");
        let empty = vec![vec![vec![f64::NAN; loads.len()]; slews.len()]; self.states.len()];
        let (mut delay, mut transition) = (empty.clone(), empty);
        for line in text.lines().filter(|l| l.starts_with("STATE ")) {
            let words: Vec<&str> = line.split_whitespace().collect();
            let [_, s, i, j, d, t] = words[..] else {
                panic!("garbled line {line}")
            };
            let index = |w: &str| w.parse::<usize>().unwrap_or_else(|_| panic!("garbled line {line}"));
            let value = |w: &str| w.parse::<f64>().unwrap_or_else(|_| panic!("garbled line {line}"));
            let (s, i, j) = (index(s), index(i), index(j));
            delay[s][i][j] = value(d) * 1e9;
            // the kit's slew derate is 1, so the transition is the 20 to 80% time
            transition[s][i][j] = value(t) * 1e9;
        }
        assert!(
            delay
                .iter()
                .chain(&transition)
                .flatten()
                .flatten()
                .all(|v| v.is_finite()),
            "a state of {} printed no delay or transition",
            self.pin
        );
        Grid {
            slews,
            loads,
            delay,
            transition,
        }
    }
}

/// Each grid is simulated once for the tests that read it.
fn b1_grid() -> &'static Grid {
    static GRID: OnceLock<Grid> = OnceLock::new();
    GRID.get_or_init(|| B1_FALL.simulate())
}

fn a0_grid() -> &'static Grid {
    static GRID: OnceLock<Grid> = OnceLock::new();
    GRID.get_or_init(|| A0_RISE.simulate())
}

/// The spread of every B1 side state over the whole grown grid of the Y rise table,
/// from a deck written here, against the spread that the sidecar reports.
#[test]
fn a21oi_1_b1_spread_matches_a_second_simulation() {
    let sweep = &B1_FALL;
    let grid = b1_grid();
    let delay = &grid.delay;

    // Spread of each state against the slowest, in percent, over the grid
    let mut spread = vec![(f64::INFINITY, f64::NEG_INFINITY); sweep.states.len()];
    for (i, slew) in grid.slews.iter().enumerate() {
        for (j, load) in grid.loads.iter().enumerate() {
            let slowest = delay.iter().map(|state| state[i][j]).fold(f64::NEG_INFINITY, f64::max);
            assert!(slowest.is_finite(), "no delay at slew {slew} load {load}");
            for (state, (lowest, highest)) in delay.iter().zip(spread.iter_mut()) {
                let pct = 100.0 * (state[i][j] - slowest) / slowest;
                *lowest = lowest.min(pct);
                *highest = highest.max(pct);
            }
        }
    }

    let sidecar = built_sidecar(sweep.sidecar, sweep.cell);
    let table = sidecar_table(&sidecar, sweep.pin, sweep.output_edge);
    for (s, levels) in sweep.states.iter().enumerate() {
        let record = sweep.record(table, s);
        let reported = (
            record["spread_pct"][0].as_f64().unwrap(),
            record["spread_pct"][1].as_f64().unwrap(),
        );
        // the sidecar rounds to 0.1 points, and the two step rules differ a little
        assert!(
            (reported.0 - spread[s].0).abs() < 0.5 && (reported.1 - spread[s].1).abs() < 0.5,
            "{:?} at {levels:?}: sidecar {reported:?}, second simulation {:?}",
            sweep.sides,
            spread[s]
        );
    }
}

// Agreement of the second simulation's slowest delay and largest transition with our
// table at every entry, as a share. The largest differences were 0.03% in delay and 0.06%
// in transition on both tables below.
const ENTRY_AGREEMENT: f64 = 0.001;

/// The states whose value lies within `tie` of the largest, as a share of it, the largest
/// first. Where more than one is given, the two simulations cannot tell which one is larger.
fn leaders(values: &[f64], tie: f64) -> Result<Vec<usize>, String> {
    if values.is_empty() || values.iter().any(|v| !v.is_finite()) {
        return Err(format!("no largest value among {values:?}"));
    }
    let mut order: Vec<usize> = (0..values.len()).collect();
    order.sort_by(|a, b| values[*b].total_cmp(&values[*a]));
    let top = values[order[0]];
    Ok(order
        .into_iter()
        .filter(|&k| top - values[k] <= tie * top.abs())
        .collect())
}

/// Checks the count of entries that the sidecar gives each state against the leaders of
/// each entry. A state must count every entry that it alone leads, and no entry that it
/// does not lead, and the counts must add up to the entries.
fn counts_agree(reported: &[usize], entries: &[Vec<usize>]) -> Result<(), String> {
    let total: usize = reported.iter().sum();
    if total != entries.len() {
        return Err(format!(
            "the counts {reported:?} add up to {total}, not {}",
            entries.len()
        ));
    }
    for (state, &count) in reported.iter().enumerate() {
        let alone = entries.iter().filter(|e| e[..] == [state]).count();
        let among = entries.iter().filter(|e| e.contains(&state)).count();
        if count < alone || count > among {
            return Err(format!(
                "state {state} is counted {count} times, where it leads {alone} entries alone and {among} in all"
            ));
        }
    }
    Ok(())
}

/// The states that could set the most entries: those that lead at least as many entries
/// in all as any other state leads alone.
fn could_set_most(states: usize, entries: &[Vec<usize>]) -> Vec<usize> {
    let alone = |s: usize| entries.iter().filter(|e| e[..] == [s]).count();
    let among = |s: usize| entries.iter().filter(|e| e.contains(&s)).count();
    (0..states)
        .filter(|&s| (0..states).all(|other| other == s || among(s) >= alone(other)))
        .collect()
}

/// The state that sets each entry's delay and transition of a sweep's table, from the
/// second simulation of every state over the grown grid, against the sidecar's counts and
/// its two named states.
///
/// Each of our entries can differ from the second simulation's by the agreement, so where
/// two states lie within twice the agreement of each other at an entry, either may have
/// set it in our run. Such a near-tie counts for both states: the sidecar may give it to
/// either, and no state may count more entries than it leads alone or in a near-tie. The
/// tie is twice the fixed agreement, which the test holds at every entry, and does not
/// follow the run.
fn states_match(sweep: &Sweep, grid: &Grid) {
    let cell = sweep.cell_model();
    let (delay_table, transition_table) = sweep.tables(&cell);
    assert_eq!(delay_table.index_1, grid.slews);
    assert_eq!(delay_table.index_2, grid.loads);
    let count = sweep.states.len();

    let mut delay_leaders = Vec::new();
    let mut transition_leaders = Vec::new();
    let mut failures = Vec::new();
    let (mut worst_delay, mut worst_transition) = (0.0f64, 0.0f64);
    for i in 0..grid.slews.len() {
        for j in 0..grid.loads.len() {
            let delays: Vec<f64> = (0..count).map(|s| grid.delay[s][i][j]).collect();
            let transitions: Vec<f64> = (0..count).map(|s| grid.transition[s][i][j]).collect();
            let slowest = delays.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            let largest = transitions.iter().copied().fold(f64::NEG_INFINITY, f64::max);

            // our entries are the slowest delay and the largest transition over the states
            let (ours_delay, ours_transition) = (delay_table.values[i][j], transition_table.values[i][j]);
            let delay_error = relative(ours_delay, slowest);
            let transition_error = relative(ours_transition, largest);
            worst_delay = worst_delay.max(delay_error);
            worst_transition = worst_transition.max(transition_error);
            if !(delay_error <= ENTRY_AGREEMENT && transition_error <= ENTRY_AGREEMENT) {
                failures.push(format!(
                    "slew {} load {}: delay {ours_delay} against {slowest}, transition {ours_transition} against {largest}",
                    grid.slews[i], grid.loads[j]
                ));
            }
            delay_leaders.push(leaders(&delays, 2.0 * ENTRY_AGREEMENT).unwrap());
            transition_leaders.push(leaders(&transitions, 2.0 * ENTRY_AGREEMENT).unwrap());
        }
    }
    let ties = |entries: &[Vec<usize>]| entries.iter().filter(|e| e.len() > 1).count();
    let alone = |entries: &[Vec<usize>]| -> Vec<usize> {
        (0..count)
            .map(|s| entries.iter().filter(|e| e[..] == [s]).count())
            .collect()
    };
    eprintln!(
        "{} {} to {} {} over {} entries: largest difference {:.3}% in delay and {:.3}% in transition; \
         entries set alone {:?} and {} near-ties in delay, {:?} and {} in transition, over the states {:?} of {:?}",
        sweep.cell,
        sweep.pin,
        sweep.output,
        sweep.output_edge,
        delay_leaders.len(),
        100.0 * worst_delay,
        100.0 * worst_transition,
        alone(&delay_leaders),
        ties(&delay_leaders),
        alone(&transition_leaders),
        ties(&transition_leaders),
        sweep.states,
        sweep.sides
    );
    assert!(failures.is_empty(), "{failures:#?}");

    let sidecar = built_sidecar(sweep.sidecar, sweep.cell);
    let table = sidecar_table(&sidecar, sweep.pin, sweep.output_edge);
    let counted = |name: &str| -> Vec<usize> {
        (0..count)
            .map(|s| number(sweep.record(table, s), name) as usize)
            .collect()
    };
    let (points_set, transitions_set) = (counted("points_set"), counted("transitions_set"));
    let (state, transition_state) = (sweep.named(table, "state"), sweep.named(table, "transition_state"));
    eprintln!(
        "sidecar points_set {points_set:?}, transitions_set {transitions_set:?}, state {state}, transition_state {transition_state}"
    );
    counts_agree(&points_set, &delay_leaders).unwrap_or_else(|e| panic!("points_set: {e}"));
    counts_agree(&transitions_set, &transition_leaders).unwrap_or_else(|e| panic!("transitions_set: {e}"));
    assert!(
        could_set_most(count, &delay_leaders).contains(&state),
        "state {:?} cannot have set the most delays",
        sweep.states[state]
    );
    assert!(
        could_set_most(count, &transition_leaders).contains(&transition_state),
        "transition_state {:?} cannot have set the most transitions",
        sweep.states[transition_state]
    );
}

#[test]
fn a21oi_1_b1_states_match_a_second_simulation() {
    states_match(&B1_FALL, b1_grid());
}

#[test]
fn mux2_2_a0_states_match_a_second_simulation() {
    states_match(&A0_RISE, a0_grid());
}

#[test]
fn leaders_are_the_largest_and_those_within_the_tie() {
    assert_eq!(leaders(&[0.30, 0.20, 0.10], 0.004), Ok(vec![0]));
    assert_eq!(leaders(&[0.10, 0.20, 0.30], 0.004), Ok(vec![2]));
    // 0.39% below the largest is a tie at 0.4%, 0.41% is not
    assert_eq!(leaders(&[1.0, 0.9961], 0.004), Ok(vec![0, 1]));
    assert_eq!(leaders(&[0.9961, 1.0], 0.004), Ok(vec![1, 0]));
    assert_eq!(leaders(&[1.0, 0.9959], 0.004), Ok(vec![0]));
    assert_eq!(leaders(&[0.9959, 1.0], 0.004), Ok(vec![1]));
    assert!(leaders(&[], 0.004).is_err());
    assert!(leaders(&[1.0, f64::NAN], 0.004).is_err());
}

#[test]
fn counts_hold_every_lone_lead_and_allow_either_state_of_a_tie() {
    // three entries led by state 0 alone, one by state 1 alone, one tied between them
    let entries = vec![vec![0], vec![0], vec![0], vec![1], vec![0, 1]];
    assert_eq!(counts_agree(&[4, 1, 0], &entries), Ok(()));
    assert_eq!(counts_agree(&[3, 2, 0], &entries), Ok(()));
    // one past what a state leads in all, and one short of what it leads alone
    assert!(counts_agree(&[5, 0, 0], &entries).is_err());
    assert!(counts_agree(&[2, 3, 0], &entries).is_err());
    assert!(counts_agree(&[3, 1, 1], &entries).is_err());
    // a state counted short of its lone lead, where every count stays within its leads in all
    let shared = vec![vec![0], vec![1, 2], vec![1, 2], vec![0, 2]];
    assert_eq!(counts_agree(&[1, 2, 1], &shared), Ok(()));
    assert!(counts_agree(&[0, 2, 2], &shared).is_err());
    // counts that do not add up to the entries
    assert!(counts_agree(&[4, 2, 0], &entries).is_err());
    assert!(counts_agree(&[], &entries).is_err());

    assert_eq!(could_set_most(3, &entries), vec![0]);
    // two states that each lead two entries alone and share a third
    let even = vec![vec![0], vec![0], vec![1], vec![1], vec![1, 0]];
    assert_eq!(could_set_most(3, &even), vec![0, 1]);
    let reversed = vec![vec![1], vec![1], vec![1], vec![0], vec![1, 0]];
    assert_eq!(could_set_most(3, &reversed), vec![1]);
}
