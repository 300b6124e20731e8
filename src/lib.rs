pub mod characterize;
pub mod config;
pub mod error;
pub mod function;
pub mod kit;
pub mod liberty;
pub mod model;
pub mod spice;

use model::Point;

/// Lowest temperature that the kit's models are fitted for.
pub const COLDEST_FITTED_C: f64 = -40.0;

pub fn library_name(point: &Point) -> String {
    format!("uxtc_sky130_fd_sc_hd__{}", point.name)
}

pub fn library_comment(point: &Point) -> String {
    let mut comment = format!(
        "uxtc characterisation of extracted sky130_fd_sc_hd cells at {} ({} V, {} C) from ngspice runs",
        point.name, point.vdd, point.temp
    );
    if point.temp < COLDEST_FITTED_C {
        comment.push_str(", model extrapolation below -40 C");
    }
    comment
}
