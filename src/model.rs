use crate::config::{COLD_STUDY_NOTE, COLDEST_TEMPERATURE};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// In ns, pF, pJ or nW
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i][j] belongs to index_1[i] (input slew) and index_2[j] (load)
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

impl Sense {
    pub fn liberty_name(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
        }
    }

    pub fn opposite(self) -> Sense {
        match self {
            Sense::PositiveUnate => Sense::NegativeUnate,
            Sense::NegativeUnate => Sense::PositiveUnate,
        }
    }

    /// From either end of the arc
    pub fn across(self, edge: Edge) -> Edge {
        match self {
            Sense::PositiveUnate => edge,
            Sense::NegativeUnate => edge.opposite(),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

/// Side input levels by pin name
pub type State = BTreeMap<String, bool>;

/// Side states behind one sense of a non-unate arc. OpenSTA writes `sdf_cond` into the
/// SDF as the IOPATH's COND and matches it on read-back, so that neither sense overwrites
/// the other.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Condition {
    /// Liberty expression, such as "!B&!CIN|B&CIN"
    pub when: String,
    /// SDF expression, such as "(B == 1'b0 && CIN == 1'b0) || (B == 1'b1 && CIN == 1'b1)"
    pub sdf_cond: String,
}

/// One timing group, both output edges
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Arc {
    pub related_pin: String,
    pub sense: Sense,
    /// only on the two groups of a non-unate arc
    pub condition: Option<Condition>,
    pub cell_rise: Table,
    pub rise_transition: Table,
    pub cell_fall: Table,
    pub fall_transition: Table,
}

/// Internal energy of the output edges that one related pin causes, one group for both
/// senses of a non-unate pin, as OpenSTA weighs one group per related pin.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct OutputPower {
    pub related_pin: String,
    pub rise_power: Table,
    pub fall_power: Table,
}

/// Internal energy of the input edges that switch no output in one state of the other
/// inputs. The tables have one axis, the input slew.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct InputPower {
    /// other inputs, such as "!A0&!A1"
    pub when: String,
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub internal_power: Vec<InputPower>,
}

impl InputPin {
    pub fn capacitance(&self) -> f64 {
        0.5 * (self.rise_capacitance + self.fall_capacitance)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub max_capacitance: f64,
    pub arcs: Vec<Arc>,
    pub internal_power: Vec<OutputPower>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LeakageState {
    /// Liberty `when` expression, such as "A1&!A2&B1"
    pub when: String,
    pub value: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub leakage: Vec<LeakageState>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
}

impl CellModel {
    /// Needs at least one state
    pub fn cell_leakage_power(&self) -> Result<f64, String> {
        if self.leakage.is_empty() {
            return Err(format!("cell {} has no leakage state", self.name));
        }
        Ok(self.leakage.iter().map(|s| s.value).sum::<f64>() / self.leakage.len() as f64)
    }
}

/// Taken from the kit's shipped library
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Header {
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    /// capacitive_load_unit(1.0, "pf")
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    /// the slew limit of every pin, ns, where every slew index ends
    pub default_max_transition: f64,
}

impl Header {
    /// Percent of the swing
    pub fn input_threshold(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_threshold_pct_rise,
            Edge::Fall => self.input_threshold_pct_fall,
        }
    }

    /// Percent of the swing
    pub fn output_threshold(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_threshold_pct_rise,
            Edge::Fall => self.output_threshold_pct_fall,
        }
    }

    /// In crossing order, percent of swing
    pub fn slew_levels(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.slew_lower_threshold_pct_rise, self.slew_upper_threshold_pct_rise),
            Edge::Fall => (self.slew_upper_threshold_pct_fall, self.slew_lower_threshold_pct_fall),
        }
    }

    /// As a share of the swing
    pub fn slew_span(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => (self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise) / 100.0,
            Edge::Fall => (self.slew_upper_threshold_pct_fall - self.slew_lower_threshold_pct_fall) / 100.0,
        }
    }
}

#[cfg(test)]
impl Header {
    /// The kit's sky130_fd_sc_hd header values
    pub fn sky130_hd() -> Header {
        Header {
            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1mA".into(),
            leakage_power_unit: "1nW".into(),
            pulling_resistance_unit: "1kohm".into(),
            capacitive_load_unit: (1.0, "pf".into()),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
            default_max_transition: 1.5,
        }
    }

    /// Thresholds that differ by edge
    pub fn unequal_thresholds() -> Header {
        Header {
            input_threshold_pct_rise: 40.0,
            input_threshold_pct_fall: 60.0,
            output_threshold_pct_rise: 40.0,
            output_threshold_pct_fall: 60.0,
            slew_lower_threshold_pct_rise: 10.0,
            slew_lower_threshold_pct_fall: 30.0,
            slew_upper_threshold_pct_rise: 90.0,
            slew_upper_threshold_pct_fall: 70.0,
            ..Header::sky130_hd()
        }
    }
}

/// Operating point of the specification
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Point {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Point {
    pub fn library_name(&self) -> String {
        format!("uxtc_sky130_fd_sc_hd__{}", self.name)
    }

    /// Cold mark below the models' range
    pub fn extrapolation_note(&self) -> Option<&'static str> {
        (self.temp < COLDEST_TEMPERATURE).then_some(COLD_STUDY_NOTE)
    }

    /// Empty inside the models' range
    pub fn extrapolation_suffix(&self) -> String {
        self.extrapolation_note()
            .map(|note| format!(", {note}"))
            .unwrap_or_default()
    }

    pub fn library_comment(&self) -> String {
        format!(
            "uxtc characterisation of extracted sky130_fd_sc_hd cells at {} ({} V, {} C) from ngspice runs{}",
            self.name,
            self.vdd,
            self.temp,
            self.extrapolation_suffix()
        )
    }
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
        assert!(
            point(-40.5)
                .library_comment()
                .ends_with(", model extrapolation below -40 C")
        );
        assert_eq!(
            point(-40.5).extrapolation_note(),
            Some("model extrapolation below -40 C")
        );
        assert!(!point(-40.0).library_comment().contains("extrapolation"));
        assert_eq!(point(-40.0).extrapolation_note(), None);
        assert_eq!(point(-40.0).extrapolation_suffix(), "");
    }

    #[test]
    fn cell_leakage_power_is_the_mean_of_the_states_and_needs_one() {
        let mut cell = CellModel {
            name: "sky130_fd_sc_hd__nokit_1".into(),
            area: 1.0,
            leakage: vec![
                LeakageState {
                    when: "A".into(),
                    value: 0.003,
                },
                LeakageState {
                    when: "!A".into(),
                    value: 0.001,
                },
            ],
            inputs: Vec::new(),
            outputs: Vec::new(),
        };
        assert!((cell.cell_leakage_power().unwrap() - 0.002).abs() < 1e-15);
        cell.leakage.clear();
        let message = cell.cell_leakage_power().unwrap_err();
        assert!(message.contains("sky130_fd_sc_hd__nokit_1"), "{message}");
    }

    #[test]
    fn each_edge_takes_its_own_thresholds() {
        let header = Header::unequal_thresholds();
        assert_eq!(header.input_threshold(Edge::Rise), 40.0);
        assert_eq!(header.input_threshold(Edge::Fall), 60.0);
        assert_eq!(header.output_threshold(Edge::Rise), 40.0);
        assert_eq!(header.output_threshold(Edge::Fall), 60.0);
        // falling edges cross upper first
        assert_eq!(header.slew_levels(Edge::Rise), (10.0, 90.0));
        assert_eq!(header.slew_levels(Edge::Fall), (70.0, 30.0));
        assert!((header.slew_span(Edge::Rise) - 0.8).abs() < 1e-15);
        assert!((header.slew_span(Edge::Fall) - 0.4).abs() < 1e-15);
    }

    #[test]
    fn an_arc_carries_an_edge_across_by_its_sense_both_ways() {
        for edge in [Edge::Rise, Edge::Fall] {
            assert_eq!(Sense::PositiveUnate.across(edge), edge);
            assert_eq!(Sense::NegativeUnate.across(edge), edge.opposite());
            for sense in [Sense::PositiveUnate, Sense::NegativeUnate] {
                assert_eq!(sense.across(sense.across(edge)), edge);
            }
        }
    }
}
