pub mod characterize;
pub mod config;
pub mod error;
pub mod function;
pub mod inputs;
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

/// The mark that every file of a point below the models' range carries.
pub fn extrapolation_note(point: &Point) -> Option<&'static str> {
    (point.temp < COLDEST_FITTED_C).then_some(config::COLD_STUDY_NOTE)
}

pub fn library_comment(point: &Point) -> String {
    let mut comment = format!(
        "uxtc characterisation of extracted sky130_fd_sc_hd cells at {} ({} V, {} C) from ngspice runs",
        point.name, point.vdd, point.temp
    );
    comment.push_str(&extrapolation_suffix(point));
    comment
}

/// ", model extrapolation below -40 C" for a point below the models' range, else nothing.
pub fn extrapolation_suffix(point: &Point) -> String {
    extrapolation_note(point)
        .map(|note| format!(", {note}"))
        .unwrap_or_default()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(temp: f64) -> Point {
        Point {
            name: "tt_cold".to_string(),
            process: "tt".to_string(),
            vdd: 1.8,
            temp,
        }
    }

    #[test]
    fn only_points_below_minus_40_carry_the_mark() {
        assert!(library_comment(&point(-40.5)).ends_with(", model extrapolation below -40 C"));
        assert_eq!(
            extrapolation_note(&point(-40.5)),
            Some("model extrapolation below -40 C")
        );
        assert!(!library_comment(&point(-40.0)).contains("extrapolation"));
        assert_eq!(extrapolation_note(&point(-40.0)), None);
    }
}
