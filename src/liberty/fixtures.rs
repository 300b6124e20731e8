use super::parser::{Group, parse};
use super::writer::{library, write_group};
use crate::model::{
    Arc, CellModel, Condition, Header, InputPin, InputPower, LeakageState, OutputPin, OutputPower, Point, Sense, Table,
};

pub fn header() -> Header {
    Header::sky130_hd()
}

pub fn point(name: &str, vdd: f64, temp: f64) -> Point {
    Point {
        name: name.into(),
        process: "tt".into(),
        vdd,
        temp,
    }
}

// Values built from short decimals, so that they survive eight digits exactly.
fn table(rows: usize, columns: usize, base: f64) -> Table {
    let index_1: Vec<f64> = [0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5, 3.0]
        .into_iter()
        .take(rows)
        .collect();
    let index_2: Vec<f64> = [0.0005, 0.00115, 0.00265, 0.00609, 0.014, 0.0322, 0.0742, 0.15]
        .into_iter()
        .take(columns)
        .collect();
    let values = (0..rows)
        .map(|i| {
            (0..columns)
                .map(|j| {
                    format!("{:.7}", base + 0.0137 * i as f64 + 0.0041 * (j * j) as f64)
                        .parse()
                        .unwrap()
                })
                .collect()
        })
        .collect();
    Table {
        index_1,
        index_2,
        values,
    }
}

fn arc(pin: &str, sense: Sense, rows: usize, columns: usize) -> Arc {
    Arc {
        related_pin: pin.into(),
        sense,
        condition: None,
        cell_rise: table(rows, columns, 0.07),
        rise_transition: table(rows, columns, 0.046),
        cell_fall: table(rows, columns, 0.029),
        fall_transition: table(rows, 7, 0.0248),
    }
}

/// One sense of a non-unate arc
fn conditioned(arc: Arc, when: &str, sdf_cond: &str) -> Arc {
    Arc {
        condition: Some(Condition {
            when: when.into(),
            sdf_cond: sdf_cond.into(),
        }),
        ..arc
    }
}

fn energy(pin: &str, rows: usize, columns: usize) -> OutputPower {
    OutputPower {
        related_pin: pin.into(),
        rise_power: table(rows, columns, 0.0070315),
        fall_power: table(7, columns, -0.0036723),
    }
}

// Slew-only table, distinct entries
fn slew_table(base: f64) -> Table {
    let index_1 = vec![0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5];
    let values = (0..index_1.len())
        .map(|i| vec![format!("{:.7}", base + 0.00013 * (i * i) as f64).parse().unwrap()])
        .collect();
    Table {
        index_1,
        index_2: Vec::new(),
        values,
    }
}

fn still(when: &str, base: f64) -> InputPower {
    InputPower {
        when: when.into(),
        rise_power: slew_table(base),
        fall_power: slew_table(2.0 * base),
    }
}

pub fn mux() -> CellModel {
    CellModel {
        name: "sky130_fd_sc_hd__mux2_2".into(),
        area: 11.2608,
        leakage: vec![
            LeakageState {
                when: "!A0&!A1&!S".into(),
                value: 0.0003427,
            },
            LeakageState {
                when: "A0&A1&S".into(),
                value: 0.0000131,
            },
        ],
        inputs: vec![
            InputPin {
                name: "A0".into(),
                rise_capacitance: 0.002426,
                fall_capacitance: 0.002279,
                internal_power: vec![still("!A1&S", 0.0004), still("A1&S", 0.0009)],
            },
            InputPin {
                name: "A1".into(),
                rise_capacitance: 0.002424,
                fall_capacitance: 0.002217,
                internal_power: vec![still("!A0&!S", 0.0003), still("A0&!S", 0.0008)],
            },
            InputPin {
                name: "S".into(),
                rise_capacitance: 0.004477,
                fall_capacitance: 0.004169,
                internal_power: vec![still("!A0&!A1", 0.0006), still("A0&A1", 0.0101)],
            },
        ],
        outputs: vec![OutputPin {
            name: "X".into(),
            function: "(A0&!S) | (A1&S)".into(),
            max_capacitance: 0.0742,
            arcs: vec![
                arc("A0", Sense::PositiveUnate, 7, 7),
                arc("A1", Sense::PositiveUnate, 8, 7),
                conditioned(
                    arc("S", Sense::PositiveUnate, 7, 8),
                    "!A0&A1",
                    "A0 == 1'b0 && A1 == 1'b1",
                ),
                conditioned(
                    arc("S", Sense::NegativeUnate, 7, 7),
                    "A0&!A1",
                    "A0 == 1'b1 && A1 == 1'b0",
                ),
            ],
            internal_power: vec![energy("A0", 7, 7), energy("A1", 8, 7), energy("S", 7, 7)],
        }],
    }
}

pub fn inverter() -> CellModel {
    CellModel {
        name: "sky130_fd_sc_hd__inv_1".into(),
        area: 3.7536,
        leakage: vec![
            LeakageState {
                when: "A".into(),
                value: 0.0017,
            },
            LeakageState {
                when: "!A".into(),
                value: 0.0011,
            },
        ],
        inputs: vec![InputPin {
            name: "A".into(),
            rise_capacitance: 0.0024,
            fall_capacitance: 0.0022,
            internal_power: Vec::new(),
        }],
        outputs: vec![OutputPin {
            name: "Y".into(),
            function: "!A".into(),
            max_capacitance: 0.0742,
            arcs: vec![arc("A", Sense::NegativeUnate, 7, 7)],
            internal_power: vec![energy("A", 7, 7)],
        }],
    }
}

/// fa_1 with its SUM output alone, each sense of each arc resting on two side states
pub fn sum_only() -> CellModel {
    let inputs = ["A", "B", "CIN"];
    let groups = [
        (
            "A",
            (
                "!B&!CIN|B&CIN",
                "(B == 1'b0 && CIN == 1'b0) || (B == 1'b1 && CIN == 1'b1)",
            ),
            (
                "!B&CIN|B&!CIN",
                "(B == 1'b0 && CIN == 1'b1) || (B == 1'b1 && CIN == 1'b0)",
            ),
        ),
        (
            "B",
            (
                "!A&!CIN|A&CIN",
                "(A == 1'b0 && CIN == 1'b0) || (A == 1'b1 && CIN == 1'b1)",
            ),
            (
                "!A&CIN|A&!CIN",
                "(A == 1'b0 && CIN == 1'b1) || (A == 1'b1 && CIN == 1'b0)",
            ),
        ),
        (
            "CIN",
            ("!A&!B|A&B", "(A == 1'b0 && B == 1'b0) || (A == 1'b1 && B == 1'b1)"),
            ("!A&B|A&!B", "(A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)"),
        ),
    ];
    let mut arcs = Vec::new();
    for (related, positive, negative) in groups {
        arcs.push(conditioned(
            arc(related, Sense::PositiveUnate, 7, 7),
            positive.0,
            positive.1,
        ));
        arcs.push(conditioned(
            arc(related, Sense::NegativeUnate, 7, 7),
            negative.0,
            negative.1,
        ));
    }
    CellModel {
        name: "sky130_fd_sc_hd__fa_1".into(),
        area: 20.0192,
        leakage: vec![LeakageState {
            when: "A&B&CIN".into(),
            value: 0.0012,
        }],
        inputs: inputs
            .iter()
            .map(|name| InputPin {
                name: name.to_string(),
                rise_capacitance: 0.0032,
                fall_capacitance: 0.0031,
                internal_power: Vec::new(),
            })
            .collect(),
        outputs: vec![OutputPin {
            name: "SUM".into(),
            function: "A^B^CIN".into(),
            max_capacitance: 0.0742,
            arcs,
            internal_power: inputs.iter().map(|name| energy(name, 7, 7)).collect(),
        }],
    }
}

pub fn written(cells: &[CellModel], at: &Point) -> Group {
    let lib = library(&header(), at, &format!("uxtc_{}", at.name), cells, "test library").unwrap();
    parse(&write_group(&lib)).unwrap()
}
