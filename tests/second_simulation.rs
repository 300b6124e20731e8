mod common;
#[path = "common/library.rs"]
mod library;

use common::{second_simulation, tagged_values};
use library::{
    SLEW, VDD, built_cell, built_sidecar, cell_from, holds_capacitance, library_cell, number, relative, sidecar_table,
};

// The reference load of a21oi_1, the fourth of the kit's index of Y
const LOAD: f64 = 0.00608965;

fn committed_cell(variable: &str, cell: &str) -> uxtempcorrelate::model::CellModel {
    committed_cell_at(variable, "tt_025C_1v80", cell)
}

fn committed_cell_at(variable: &str, point: &str, cell: &str) -> uxtempcorrelate::model::CellModel {
    cell_from(
        variable,
        format!(
            "{}/liberty/{point}/sky130_fd_sc_hd__{cell}.lib",
            env!("CARGO_MANIFEST_DIR")
        ),
        "the committed file is missing",
    )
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
    holds_capacitance(pin, rise_pf, fall_pf, 0.003);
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

/// The X fall entry of A1 at the kit's first slew and load, against a deck that runs each
/// state of A0 until the supply current has settled at 0.1% of its peak. The bound is the
/// specification's, 5% or 1 fJ, whichever is larger.
#[test]
fn mux2_2_x_fall_energy_holds_to_a_settled_supply() {
    let cell = committed_cell("UXTC_SETTLED_MUX", "mux2_2");
    let power = cell.outputs[0]
        .internal_power
        .iter()
        .find(|p| p.related_pin == "A1")
        .expect("an X internal_power of A1");
    let [low, low_end, low_level, high, high_end, high_level] =
        second_simulation("mux2_2_a1_fall_settled.sp", "SETTLED", 6)[..]
    else {
        unreachable!()
    };
    assert!(
        low_level.abs() < 0.01 && high_level.abs() < 0.01,
        "X does not fall: {low_level} V and {high_level} V"
    );
    assert!(
        low_end < 10e-9 && high_end < 10e-9,
        "the supply settles late: {low_end:e} s and {high_end:e} s"
    );
    let settled_pj = 0.5 * (low + high) * 1e12;
    let entry = power.fall_power.interpolate(0.01, 0.0005);
    let bound = (0.05 * settled_pj.abs()).max(0.001);
    assert!(
        (entry - settled_pj).abs() <= bound,
        "fall_power {entry} pJ against {settled_pj} pJ settled, bound {bound} pJ"
    );
}

/// The Y fall entry of A at tt_125C_1v80, read between grid points as OpenSTA reads it, at
/// 0.7 of the last slew interval and inside the last load interval, against a deck that
/// runs the edge until the supply current has settled at 0.1% of its peak. B and C high
/// is the one side state. The bound is the specification's, 5% or 1 fJ.
#[test]
fn nand3_4_y_fall_energy_holds_between_grid_points() {
    let cell = committed_cell_at("UXTC_BETWEEN_NAND", "tt_125C_1v80", "nand3_4");
    let power = cell.outputs[0]
        .internal_power
        .iter()
        .find(|p| p.related_pin == "A")
        .expect("a Y internal_power of A");
    let [energy, end, lowest, end_time] = second_simulation("nand3_4_a_rise_between.sp", "BETWEEN", 4)[..] else {
        unreachable!()
    };
    assert!(lowest.abs() < 0.01, "Y does not fall: {lowest} V");
    assert!(
        end < 9e-9 && end_time > 9.99e-9,
        "the supply settles at {end:e} s of {end_time:e} s"
    );
    let settled_pj = energy * 1e12;
    let entry = power.fall_power.interpolate(1.245, 0.246);
    let bound = (0.05 * settled_pj.abs()).max(0.001);
    assert!(
        (entry - settled_pj).abs() <= bound,
        "fall_power {entry} pJ against {settled_pj} pJ settled, bound {bound} pJ"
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

/// The tail that the sidecar reports for the Y fall table of A1 at the reference point,
/// against a deck that runs the same edge past ten times its window. A1 has one side
/// state, A2 high and B1 low, which therefore sets the entry.
#[test]
fn a21oi_1_a1_tail_matches_a_second_simulation() {
    let sidecar = built_sidecar("UXTC_SECOND_SIDECAR", "a21oi_1");
    let table = sidecar_table(&sidecar, "A1", "fall");
    assert!(
        table["state"]["A2"] == true && table["state"]["B1"] == false,
        "the A1 table is set by {}",
        table["state"]
    );
    let tail = &table["tail"];

    let [window, extended, end_time, energy, beyond] = second_simulation("a21oi_1_a1_tail.sp", "TAIL", 5)[..] else {
        unreachable!()
    };
    assert!(
        end_time >= extended,
        "the run stopped at {end_time:e} s, before ten windows at {extended:e} s"
    );
    let share_pct = 100.0 * beyond / energy;
    eprintln!(
        "A1 to Y fall tail: window {} against {:.4} ns, end {} against {:.4} ns, energy {} against {:.3} fJ, share {}% against {share_pct:.1}% of {:.3} fJ",
        tail["window_ns"],
        window * 1e9,
        tail["extended_to_ns"],
        extended * 1e9,
        tail["energy_fj"],
        beyond * 1e15,
        tail["share_pct"],
        energy * 1e15
    );

    // The Y rise table of A1 has a window of 1.26 ns and a tail of 0.000 fJ, so each bound
    // fails a swapped edge, and each is far tighter than a factor of 2. The sidecar rounds
    // the times to 0.1 ps, the energy to 1 aJ and the share to 0.1 points.
    assert!(
        relative(number(tail, "window_ns"), window * 1e9) < 0.002,
        "window {} ns against {} ns",
        tail["window_ns"],
        window * 1e9
    );
    assert!(
        relative(number(tail, "extended_to_ns"), extended * 1e9) < 0.002,
        "extended to {} ns against {} ns",
        tail["extended_to_ns"],
        extended * 1e9
    );
    assert!(
        relative(number(tail, "energy_fj"), beyond * 1e15) < 0.02,
        "tail {} fJ against {} fJ",
        tail["energy_fj"],
        beyond * 1e15
    );
    assert!(
        (number(tail, "share_pct") - share_pct).abs() < 0.3,
        "share {}% against {share_pct}%",
        tail["share_pct"]
    );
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

#[test]
fn a_missing_garbled_or_non_finite_deck_value_fails() {
    let text = "Note: x\nTAILS 1 2\nTAIL 6.1e-10 3.2e-16\n";
    assert_eq!(tagged_values(text, "TAIL", 2), Ok(vec![6.1e-10, 3.2e-16]));
    assert!(tagged_values(text, "TAIL", 1).is_err());
    assert!(tagged_values(text, "TAIL", 3).is_err());
    assert!(tagged_values(text, "STILL", 2).is_err());
    for word in ["nan", "inf", "-inf", "1e309", "$&tail", "3.2e-16x"] {
        let error = tagged_values(&format!("TAIL 6.1e-10 {word}"), "TAIL", 2).unwrap_err();
        assert!(error.contains(&format!("garbled value {word}")), "{word}: {error}");
    }
    // the largest finite value stays
    assert_eq!(tagged_values("TAIL 1.7e308", "TAIL", 1), Ok(vec![1.7e308]));
}
