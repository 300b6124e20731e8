use serde_json::Value;
use std::path::Path;
use uxtempcorrelate::liberty::{parser, reader};

// The reference slew of a21oi_1, the fourth of the kit's index of Y
pub const SLEW: f64 = 0.122474;
pub const VDD: f64 = 1.8;

pub fn relative(ours: f64, second: f64) -> f64 {
    (ours - second).abs() / second.abs()
}

/// Holds a pin's rise and fall capacitance to a second simulation's, in pF, within a share.
pub fn holds_capacitance(pin: &uxtempcorrelate::model::InputPin, rise_pf: f64, fall_pf: f64, share: f64) {
    assert!(
        relative(pin.rise_capacitance, rise_pf) < share,
        "pin {} rise_capacitance {} against {rise_pf}",
        pin.name,
        pin.rise_capacitance
    );
    assert!(
        relative(pin.fall_capacitance, fall_pf) < share,
        "pin {} fall_capacitance {} against {fall_pf}",
        pin.name,
        pin.fall_capacitance
    );
}

pub fn cell_from(variable: &str, default: String, hint: &str) -> uxtempcorrelate::model::CellModel {
    let library = std::env::var(variable).unwrap_or(default);
    let group = parser::read_file(Path::new(&library)).unwrap_or_else(|e| panic!("{e}: {hint}"));
    reader::cells_from_library(&group)
        .expect("our library reads back")
        .remove(0)
}

pub fn built_cell(variable: &str, cell: &str) -> uxtempcorrelate::model::CellModel {
    let path = format!("build/lib/tt_025C_1v80/sky130_fd_sc_hd__{cell}.lib");
    cell_from(
        variable,
        format!("{}/{path}", env!("CARGO_MANIFEST_DIR")),
        &format!("run `make {path}` first"),
    )
}

pub fn library_cell() -> uxtempcorrelate::model::CellModel {
    built_cell("UXTC_SECOND_LIBRARY", "a21oi_1")
}

pub fn built_sidecar(variable: &str, cell: &str) -> Value {
    let path = std::env::var(variable).unwrap_or_else(|_| {
        format!(
            "{}/build/lib/tt_025C_1v80/sky130_fd_sc_hd__{cell}.json",
            env!("CARGO_MANIFEST_DIR")
        )
    });
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
    serde_json::from_str(&text).unwrap_or_else(|e| panic!("{path}: {e}"))
}

/// The sidecar record of the table of one related pin and output edge.
pub fn sidecar_table<'a>(sidecar: &'a Value, pin: &str, edge: &str) -> &'a Value {
    sidecar["tables"]
        .as_array()
        .expect("tables")
        .iter()
        .find(|t| t["related_pin"] == pin && t["edge"] == edge)
        .unwrap_or_else(|| panic!("no {pin} table of the {edge} edge"))
}

pub fn number(value: &Value, name: &str) -> f64 {
    value[name]
        .as_f64()
        .unwrap_or_else(|| panic!("{name} is no number in {value}"))
}
