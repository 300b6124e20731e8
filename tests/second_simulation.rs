mod common;

use common::{ngspice, second_simulation};
use std::path::Path;
use uxtempcorrelate::liberty::{reader, writer};

const SLEW: f64 = 0.122474;
const LOAD: f64 = 0.00608965;
const VDD: f64 = 1.8;

fn relative(ours: f64, second: f64) -> f64 {
    (ours - second).abs() / second.abs()
}

fn cell_from(variable: &str, default: String, hint: &str) -> uxtempcorrelate::model::CellModel {
    let library = std::env::var(variable).unwrap_or(default);
    let group = reader::read_file(Path::new(&library)).unwrap_or_else(|e| panic!("{e}: {hint}"));
    writer::cells_from_library(&group)
        .expect("our library reads back")
        .remove(0)
}

fn built_cell(variable: &str, cell: &str) -> uxtempcorrelate::model::CellModel {
    let path = format!("build/lib/tt_025C_1v80/sky130_fd_sc_hd__{cell}.lib");
    cell_from(
        variable,
        format!("{}/{path}", env!("CARGO_MANIFEST_DIR")),
        &format!("run `make {path}` first"),
    )
}

fn committed_cell(variable: &str, cell: &str) -> uxtempcorrelate::model::CellModel {
    cell_from(
        variable,
        format!(
            "{}/liberty/tt_025C_1v80/sky130_fd_sc_hd__{cell}.lib",
            env!("CARGO_MANIFEST_DIR")
        ),
        "the committed file is missing",
    )
}

fn library_cell() -> uxtempcorrelate::model::CellModel {
    built_cell("UXTC_SECOND_LIBRARY", "a21oi_1")
}

/// The library's A1 figures at one grid point against a deck that shares nothing
/// with the characteriser but the netlist and the models.
#[test]
fn a21oi_1_delay_energy_and_capacitance_match_a_second_simulation() {
    let cell = library_cell();
    let arc = cell.outputs[0]
        .arcs
        .iter()
        .find(|a| a.related_pin == "A1")
        .expect("an A1 arc");

    let [
        fall_delay,
        fall_energy,
        rise_charge,
        rise_delay,
        rise_energy,
        fall_charge,
    ] = second_simulation("a21oi_1_a1.sp", "SECOND", 6)[..]
    else {
        unreachable!()
    };
    let fall_delay_ns = fall_delay * 1e9;
    let rise_delay_ns = rise_delay * 1e9;
    // The load's C V^2 leaves the supply on the rising edge and is not internal energy.
    let rise_internal_pj = (rise_energy - LOAD * 1e-12 * VDD * VDD) * 1e12;
    let fall_internal_pj = fall_energy * 1e12;

    let cell_fall = arc.cell_fall.interpolate(SLEW, LOAD);
    let cell_rise = arc.cell_rise.interpolate(SLEW, LOAD);
    assert!(
        relative(cell_fall, fall_delay_ns) < 0.01,
        "cell_fall {cell_fall} against {fall_delay_ns}"
    );
    assert!(
        relative(cell_rise, rise_delay_ns) < 0.01,
        "cell_rise {cell_rise} against {rise_delay_ns}"
    );

    // Both decks end the energy at the same window rule, so 2% holds both edges and still
    // catches a factor of 2 or a swapped edge.
    let power = cell.outputs[0]
        .internal_power
        .iter()
        .find(|p| p.related_pin == "A1")
        .expect("an A1 internal_power");
    let rise_power = power.rise_power.interpolate(SLEW, LOAD);
    let fall_power = power.fall_power.interpolate(SLEW, LOAD);
    assert!(
        relative(rise_power, rise_internal_pj) < 0.02,
        "rise_power {rise_power} against {rise_internal_pj}"
    );
    assert!(
        relative(fall_power, fall_internal_pj) < 0.02,
        "fall_power {fall_power} against {fall_internal_pj}"
    );

    // A1 has one side state, so its pin capacitance is that state's charge over the swing.
    // Rise and fall differ by under 1%, so the bound is 0.3% for a swapped pair to fail.
    let pin = cell.inputs.iter().find(|p| p.name == "A1").expect("pin A1");
    let rise_pf = rise_charge.abs() / VDD * 1e12;
    let fall_pf = fall_charge.abs() / VDD * 1e12;
    assert!(
        relative(pin.rise_capacitance, rise_pf) < 0.003,
        "rise_capacitance {} against {rise_pf}",
        pin.rise_capacitance
    );
    assert!(
        relative(pin.fall_capacitance, fall_pf) < 0.003,
        "fall_capacitance {} against {fall_pf}",
        pin.fall_capacitance
    );
}

/// The energy of S edges of mux2_2 that leave X low, against a deck that integrates the
/// supply power itself. The falling edge draws about 10 fJ and the rising one about 0.5 fJ,
/// so 2% on the fall and 0.2 fJ on the rise catch a factor of 2 and a swapped edge.
#[test]
fn mux2_2_still_select_energy_matches_a_second_simulation() {
    let cell = built_cell("UXTC_SECOND_MUX", "mux2_2");
    let pin = cell.inputs.iter().find(|p| p.name == "S").expect("pin S");
    let power = pin
        .internal_power
        .iter()
        .find(|p| p.when == "!A0&!A1")
        .expect("an S internal_power when !A0&!A1");
    let [fall_energy, fall_highest, rise_energy, rise_highest] = second_simulation("mux2_2_s_still.sp", "STILL", 4)[..]
    else {
        unreachable!()
    };
    assert!(
        fall_highest < 0.1 && rise_highest < 0.1,
        "X leaves its low level: {fall_highest} V and {rise_highest} V"
    );
    let fall_pj = fall_energy * 1e12;
    let rise_pj = rise_energy * 1e12;
    let fall_power = power.fall_power.interpolate(SLEW, 0.0);
    let rise_power = power.rise_power.interpolate(SLEW, 0.0);
    assert!(
        relative(fall_power, fall_pj) < 0.02,
        "fall_power {fall_power} against {fall_pj}"
    );
    assert!(
        (rise_power - rise_pj).abs() < 0.0002,
        "rise_power {rise_power} against {rise_pj}"
    );
}

/// The leakage of the state where the well tie carries nearly all of it, against a
/// static transient averaged over time. VPWR alone would give about 0.3% of the figure.
#[test]
fn a21oi_1_leakage_matches_a_static_transient() {
    let cell = library_cell();
    let state = cell
        .leakage
        .iter()
        .find(|s| s.when == "!A1&!A2&B1")
        .expect("a leakage state !A1&!A2&B1");
    let [core, well, total] = second_simulation("a21oi_1_leakage.sp", "LEAKAGE", 3)[..] else {
        unreachable!()
    };
    assert!(well > 100.0 * core.abs(), "VPB {well} W against VPWR {core} W");
    let total_nw = total * 1e9;
    assert!(
        relative(state.value, total_nw) < 0.02,
        "leakage {} nW against {total_nw} nW",
        state.value
    );
}

/// The spread of every B1 side state over the whole grown grid of the Y rise table,
/// from a deck written here, against the spread that the sidecar reports.
#[test]
fn a21oi_1_b1_spread_matches_a_second_simulation() {
    let cell = library_cell();
    let arc = cell.outputs[0]
        .arcs
        .iter()
        .find(|a| a.related_pin == "B1")
        .expect("a B1 arc");
    let (slews, loads) = (&arc.cell_rise.index_1, &arc.cell_rise.index_2);
    let states = [(false, false), (false, true), (true, false)];

    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    let mut deck = format!(
        "* Second simulation of sky130_fd_sc_hd__a21oi_1, B1 falling to Y rising, every side state, at tt_025C_1v80
.lib \"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice\" tt
.include \"{}\"
.temp 25
vdd_core vpwr_node 0 1.8
vdd_well vpb_node 0 1.8
vss_core vgnd_node 0 0
vss_well vnb_node 0 0
va1 a1 0 0
va2 a2 0 0
vb1 b1 0 pwl(0 1.8 1n 0)
x1 a1 a2 b1 vgnd_node vnb_node vpb_node vpwr_node y sky130_fd_sc_hd__a21oi_1
c1 y 0 1f
.control
",
        root.join("tests/cases/sky130_fd_sc_hd__a21oi_1.spice").display()
    );
    for (s, (a1, a2)) in states.iter().enumerate() {
        for (i, slew) in slews.iter().enumerate() {
            for (j, load) in loads.iter().enumerate() {
                let ramp = slew / 0.6;
                let stop = 0.2 + ramp + 12.0 * (0.1 + 20.0 * load);
                deck.push_str(&format!(
                    "alter va1 dc {}
alter va2 dc {}
alter @vb1[pwl] = [ 0 1.8 0.1n 1.8 {}n 0 ]
alter c1 {load}p
tran 1p {stop}n 0 1p
meas tran delay trig v(b1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
echo \"STATE {s} {i} {j} $&delay\"
destroy all
",
                    if *a1 { 1.8 } else { 0.0 },
                    if *a2 { 1.8 } else { 0.0 },
                    0.1 + ramp
                ));
            }
        }
    }
    deck.push_str(".endc\n.end\n");

    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("spread");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n").unwrap();
    std::fs::write(folder.join("b1_states.sp"), &deck).unwrap();
    let text = ngspice(&folder, "b1_states.sp");
    let mut delay = vec![vec![vec![f64::NAN; loads.len()]; slews.len()]; states.len()];
    for line in text.lines().filter(|l| l.starts_with("STATE ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [_, s, i, j, value] = words[..] else {
            panic!("garbled line {line}")
        };
        let parse = |w: &str| w.parse::<usize>().unwrap_or_else(|_| panic!("garbled line {line}"));
        let value: f64 = value.parse().unwrap_or_else(|_| panic!("garbled line {line}"));
        delay[parse(s)][parse(i)][parse(j)] = value;
    }
    assert!(
        delay.iter().flatten().flatten().all(|d| d.is_finite()),
        "a state printed no delay"
    );

    // Spread of each state against the slowest, in percent, over the grid
    let mut spread = vec![(f64::INFINITY, f64::NEG_INFINITY); states.len()];
    for i in 0..slews.len() {
        for j in 0..loads.len() {
            let slowest = (0..states.len())
                .map(|s| delay[s][i][j])
                .fold(f64::NEG_INFINITY, f64::max);
            assert!(slowest.is_finite(), "no delay at slew {} load {}", slews[i], loads[j]);
            for s in 0..states.len() {
                let pct = 100.0 * (delay[s][i][j] - slowest) / slowest;
                spread[s].0 = spread[s].0.min(pct);
                spread[s].1 = spread[s].1.max(pct);
            }
        }
    }

    let sidecar_path = std::env::var("UXTC_SECOND_SIDECAR").unwrap_or_else(|_| {
        format!(
            "{}/build/lib/tt_025C_1v80/sky130_fd_sc_hd__a21oi_1.json",
            env!("CARGO_MANIFEST_DIR")
        )
    });
    let sidecar: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(&sidecar_path).expect("the sidecar reads"))
            .expect("sidecar JSON");
    let table = sidecar["tables"]
        .as_array()
        .expect("tables")
        .iter()
        .find(|t| t["related_pin"] == "B1" && t["edge"] == "rise")
        .expect("the B1 to Y rise table");
    for (s, (a1, a2)) in states.iter().enumerate() {
        let record = table["states"]
            .as_array()
            .expect("states")
            .iter()
            .find(|r| r["state"]["A1"] == *a1 && r["state"]["A2"] == *a2)
            .unwrap_or_else(|| panic!("no state A1={a1} A2={a2}"));
        let reported = (
            record["spread_pct"][0].as_f64().unwrap(),
            record["spread_pct"][1].as_f64().unwrap(),
        );
        // the sidecar rounds to 0.1 points, and the two step rules differ a little
        assert!(
            (reported.0 - spread[s].0).abs() < 0.5 && (reported.1 - spread[s].1).abs() < 0.5,
            "A1={a1} A2={a2}: sidecar {reported:?}, second simulation {:?}",
            spread[s]
        );
    }
}

/// fa_1's tables run with the other output at the smallest load of its index. The second
/// simulation moves that output to the last load of its index, in the state that sets both
/// tables at the reference point, and reports how far each table's delay moves.
#[test]
fn fa_1_delay_moves_little_with_the_other_outputs_load() {
    let cell = committed_cell("UXTC_FA_1_LIBRARY", "fa_1");
    let (slew, cout_load, sum_load) = (0.122474, 0.00884774, 0.00882184);
    let arc = |output: &str, sense: &str| {
        cell.outputs
            .iter()
            .find(|o| o.name == output)
            .expect("an output")
            .arcs
            .iter()
            .find(|a| a.related_pin == "A" && a.sense.liberty_name() == sense)
            .expect("an A arc")
            .clone()
    };
    let [cout_fixed, cout_heavy, sum_fixed, sum_heavy] = second_simulation("fa_1_other_load.sp", "OTHER", 4)[..] else {
        unreachable!()
    };

    // the runs at the fixed load are the tables' entries
    let cout_table = arc("COUT", "positive_unate").cell_rise.interpolate(slew, cout_load);
    let sum_table = arc("SUM", "negative_unate").cell_fall.interpolate(slew, sum_load);
    assert!(
        relative(cout_table, cout_fixed * 1e9) < 0.001,
        "COUT cell_rise {cout_table} against {}",
        cout_fixed * 1e9
    );
    assert!(
        relative(sum_table, sum_fixed * 1e9) < 0.001,
        "SUM cell_fall {sum_table} against {}",
        sum_fixed * 1e9
    );

    // Half of sign-off's 5% leaves the rest to the interpolation between index values.
    let cout_move = 100.0 * (cout_heavy - cout_fixed) / cout_fixed;
    let sum_move = 100.0 * (sum_heavy - sum_fixed) / sum_fixed;
    eprintln!(
        "COUT delay moves by {cout_move:.3}% with SUM at its last load, SUM delay by {sum_move:.3}% with COUT at its last load"
    );
    assert!(
        cout_move.abs() < 2.5 && sum_move.abs() < 2.5,
        "{cout_move}% and {sum_move}%"
    );
}
