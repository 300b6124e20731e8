use std::path::Path;
use std::process::Command;
use uxtempcorrelate::liberty::{reader, writer};

const SLEW: f64 = 0.122474;
const LOAD: f64 = 0.00608965;
const VDD: f64 = 1.8;

fn second_simulation(deck: &str, prefix: &str, count: usize) -> Vec<f64> {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/second_simulation");
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(&folder)
        .output()
        .expect("ngspice runs");
    assert!(output.status.success(), "ngspice failed");
    let text = String::from_utf8_lossy(&output.stdout);
    let line = text
        .lines()
        .find(|l| l.split_whitespace().next() == Some(prefix))
        .unwrap_or_else(|| panic!("no {prefix} line in:\n{text}"));
    let values: Vec<f64> = line
        .split_whitespace()
        .skip(1)
        .map(|w| w.parse().unwrap_or_else(|_| panic!("garbled value {w} in {line}")))
        .collect();
    assert_eq!(values.len(), count, "{line}");
    values
}

fn relative(ours: f64, second: f64) -> f64 {
    (ours - second).abs() / second.abs()
}

fn library_cell() -> uxtempcorrelate::model::CellModel {
    let library = std::env::var("UXTC_SECOND_LIBRARY").unwrap_or_else(|_| {
        format!(
            "{}/build/lib/tt_025C_1v80/sky130_fd_sc_hd__a21oi_1.lib",
            env!("CARGO_MANIFEST_DIR")
        )
    });
    let group = reader::read_file(Path::new(&library))
        .unwrap_or_else(|e| panic!("{e}: run `make build/lib/tt_025C_1v80/sky130_fd_sc_hd__a21oi_1.lib` first"));
    writer::cells_from_library(&group)
        .expect("our library reads back")
        .remove(0)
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

    // The falling edge's energy keeps growing by a few percent after our window closes,
    // because inner nodes of the stack settle slowly; 5% still catches a factor of 2.
    let rise_power = arc.rise_power.interpolate(SLEW, LOAD);
    let fall_power = arc.fall_power.interpolate(SLEW, LOAD);
    assert!(
        relative(rise_power, rise_internal_pj) < 0.02,
        "rise_power {rise_power} against {rise_internal_pj}"
    );
    assert!(
        relative(fall_power, fall_internal_pj) < 0.05,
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
