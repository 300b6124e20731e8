use serde::{Deserialize, Serialize};

// Bound of the specification, whichever term is larger
pub const SHARE: f64 = 0.05;
pub const LEAKAGE_FLOOR_W: f64 = 1e-12;
pub const ENERGY_FLOOR_J: f64 = 1e-15;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Quantity {
    Leakage,
    Energy,
}

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Leakage => "leakage",
            Quantity::Energy => "energy",
        }
    }

    pub fn floor(self) -> f64 {
        match self {
            Quantity::Leakage => LEAKAGE_FLOOR_W,
            Quantity::Energy => ENERGY_FLOOR_J,
        }
    }
}

/// One library figure against our own ngspice figure, in W or J
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Check {
    pub cell: String,
    pub quantity: Quantity,
    /// group and table, such as "pin (Y) internal_power of A1, rise_power"
    pub table: String,
    /// such as "first cell, slew 0.0152 ns, load 0.00076 pF"
    pub place: String,
    pub library: f64,
    pub measured: f64,
}

impl Check {
    pub fn limit(&self) -> f64 {
        (SHARE * self.measured.abs()).max(self.quantity.floor())
    }

    /// Share of the limit that the difference takes; above 1 misses
    pub fn used(&self) -> f64 {
        (self.library - self.measured).abs() / self.limit()
    }

    pub fn passes(&self) -> bool {
        within(self.library, self.measured, self.quantity)
    }

    /// Percent of our own figure, signed as library less ngspice
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.library - self.measured) / self.measured.abs()
    }
}

/// True where the library's figure lies within 5% of ours or the floor, whichever is
/// larger. A figure that is not a number never passes.
pub fn within(library: f64, measured: f64, quantity: Quantity) -> bool {
    let limit = (SHARE * measured.abs()).max(quantity.floor());
    library.is_finite() && measured.is_finite() && (library - measured).abs() <= limit
}

/// The check of one quantity that takes most of its limit. The first wins a tie.
pub fn worst(checks: &[Check], quantity: Quantity) -> Option<&Check> {
    let mut found: Option<&Check> = None;
    for check in checks.iter().filter(|c| c.quantity == quantity) {
        match found {
            Some(best) if best.used() >= check.used() => {}
            _ => found = Some(check),
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    const PICO: f64 = 1e-12;
    const FEMTO: f64 = 1e-15;

    fn check(quantity: Quantity, library: f64, measured: f64, table: &str) -> Check {
        Check {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            quantity,
            table: table.into(),
            place: "first cell".into(),
            library,
            measured,
        }
    }

    #[test]
    fn leakage_holds_to_5_percent_either_way() {
        // 5 pW around 100 pW
        assert!(within(104.9 * PICO, 100.0 * PICO, Quantity::Leakage));
        assert!(!within(105.1 * PICO, 100.0 * PICO, Quantity::Leakage));
        assert!(within(95.1 * PICO, 100.0 * PICO, Quantity::Leakage));
        assert!(!within(94.9 * PICO, 100.0 * PICO, Quantity::Leakage));
    }

    #[test]
    fn leakage_holds_to_1_pw_below_20_pw() {
        // 1 pW is larger than 5% of 4 pW
        assert!(within(4.99 * PICO, 4.0 * PICO, Quantity::Leakage));
        assert!(!within(5.01 * PICO, 4.0 * PICO, Quantity::Leakage));
        assert!(within(3.01 * PICO, 4.0 * PICO, Quantity::Leakage));
        assert!(!within(2.99 * PICO, 4.0 * PICO, Quantity::Leakage));
    }

    #[test]
    fn energy_holds_to_5_percent_either_way() {
        // 1 fJ around 20 fJ is the crossover, so take 40 fJ
        assert!(within(41.99 * FEMTO, 40.0 * FEMTO, Quantity::Energy));
        assert!(!within(42.01 * FEMTO, 40.0 * FEMTO, Quantity::Energy));
        assert!(within(38.01 * FEMTO, 40.0 * FEMTO, Quantity::Energy));
        assert!(!within(37.99 * FEMTO, 40.0 * FEMTO, Quantity::Energy));
    }

    #[test]
    fn energy_holds_to_1_fj_below_20_fj() {
        assert!(within(8.99 * FEMTO, 8.0 * FEMTO, Quantity::Energy));
        assert!(!within(9.01 * FEMTO, 8.0 * FEMTO, Quantity::Energy));
        assert!(within(7.01 * FEMTO, 8.0 * FEMTO, Quantity::Energy));
        assert!(!within(6.99 * FEMTO, 8.0 * FEMTO, Quantity::Energy));
        // a negative internal energy, as a falling output's can be
        assert!(within(-8.99 * FEMTO, -8.0 * FEMTO, Quantity::Energy));
        assert!(!within(-9.01 * FEMTO, -8.0 * FEMTO, Quantity::Energy));
    }

    #[test]
    fn a_figure_that_is_not_a_number_misses() {
        assert!(!within(f64::NAN, 8.0 * FEMTO, Quantity::Energy));
        assert!(!within(8.0 * FEMTO, f64::NAN, Quantity::Energy));
        assert!(!within(f64::INFINITY, 8.0 * FEMTO, Quantity::Leakage));
    }

    #[test]
    fn the_worst_is_the_check_nearest_its_limit_in_either_order() {
        // 3% of 100 pW against 0.9 pW under the 1 pW floor
        let near = check(Quantity::Leakage, 103.0 * PICO, 100.0 * PICO, "near");
        let floor = check(Quantity::Leakage, 2.9 * PICO, 2.0 * PICO, "floor");
        let energy = check(Quantity::Energy, 80.0 * FEMTO, 40.0 * FEMTO, "energy");
        for checks in [
            vec![near.clone(), floor.clone(), energy.clone()],
            vec![energy.clone(), floor.clone(), near.clone()],
        ] {
            assert_eq!(worst(&checks, Quantity::Leakage).unwrap().table, "floor");
            assert_eq!(worst(&checks, Quantity::Energy).unwrap().table, "energy");
        }

        // equal use keeps the first
        let twin = check(Quantity::Leakage, 2.9 * PICO, 2.0 * PICO, "twin");
        assert_eq!(
            worst(&[floor.clone(), twin.clone()], Quantity::Leakage).unwrap().table,
            "floor"
        );
        assert_eq!(worst(&[twin, floor], Quantity::Leakage).unwrap().table, "twin");
        assert!(worst(&[near], Quantity::Energy).is_none());
    }

    #[test]
    fn the_error_is_the_library_less_ours_as_a_share_of_ours() {
        let high = check(Quantity::Energy, 42.0 * FEMTO, 40.0 * FEMTO, "high");
        assert!((high.error_pct() - 5.0).abs() < 1e-9);
        let low = check(Quantity::Energy, -42.0 * FEMTO, -40.0 * FEMTO, "low");
        assert!((low.error_pct() + 5.0).abs() < 1e-9);
    }
}
