pub mod deck;
pub mod gate;
pub mod markdown;
pub mod netlist;
pub mod prepare;
pub mod report;
pub mod retime;
pub mod run;
pub mod side;
pub mod spread;

use crate::designs::Withheld;
use crate::model::Edge;
use serde::Serialize;
use std::path::PathBuf;

pub use gate::{misses, passes, pending_rows, withheld_rows, worst};
pub use markdown::{report, results_json};
pub use prepare::{boundary, cells, keep};
pub use retime::{retime_script, same_path};
pub use run::run_all;

/// Folders of the path step
pub struct Folders {
    pub libraries: PathBuf,
    pub designs: PathBuf,
    pub scripts: PathBuf,
    pub decks: PathBuf,
    pub netlists: PathBuf,
    pub build: PathBuf,
}

impl Folders {
    /// The design step's folders, whose mapped netlists the path step times
    pub fn of_designs(&self) -> crate::designs::Folders {
        crate::designs::Folders {
            libraries: self.libraries.clone(),
            designs: self.designs.clone(),
            scripts: self.scripts.clone(),
            build: self.build.clone(),
        }
    }
}

/// One stage of a timed path in both tools, ns
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct StageTiming {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub input_edge: Edge,
    pub output: String,
    pub output_edge: Edge,
    pub ordinary_ns: f64,
    pub retimed_ns: f64,
    pub ngspice_ns: f64,
}

/// One kept path in both tools, ns
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Timed {
    pub design: String,
    pub point: String,
    /// rank by OpenSTA's arrival among the kept paths
    pub rank: usize,
    pub startpoint: String,
    pub start_edge: Edge,
    pub endpoint: String,
    pub end_edge: Edge,
    pub ordinary_ns: f64,
    pub retimed_ns: f64,
    pub ngspice_ns: f64,
    pub stages: Vec<StageTiming>,
    /// other fanouts of the path nets, and those of them that switch
    pub fanouts: usize,
    pub switching: Vec<String>,
    /// deck time step, s
    pub step_s: f64,
}

impl StageTiming {
    /// The retimed stage delay against ngspice, as a share of the retimed delay, as the gate
    /// takes a whole path's
    pub fn error(&self) -> f64 {
        gate::retimed_error(self.retimed_ns, self.ngspice_ns)
    }
}

impl Timed {
    /// OpenSTA's retimed arrival against ngspice, as a share of the arrival
    pub fn retimed_error(&self) -> f64 {
        gate::retimed_error(self.retimed_ns, self.ngspice_ns)
    }

    /// OpenSTA's ordinary arrival against ngspice, as a share of ngspice
    pub fn ordinary_error(&self) -> f64 {
        gate::ordinary_error(self.ordinary_ns, self.ngspice_ns)
    }
}

/// What became of one design at one point
#[derive(Debug, Clone, PartialEq)]
pub enum Outcome {
    Timed(Vec<Timed>),
    /// withheld by the design step, for cells that the library lacks or pins past their
    /// limits
    Withheld(Withheld),
}

/// A stage of an inv_1, A rising to Y falling, with its retimed and ngspice delays
#[cfg(test)]
pub(crate) fn test_stage(instance: &str, retimed: f64, ngspice: f64) -> StageTiming {
    StageTiming {
        instance: instance.into(),
        cell: "sky130_fd_sc_hd__inv_1".into(),
        input: "A".into(),
        input_edge: Edge::Rise,
        output: "Y".into(),
        output_edge: Edge::Fall,
        ordinary_ns: retimed,
        retimed_ns: retimed,
        ngspice_ns: ngspice,
    }
}

/// A comparator path at tt_n40C_1v80 whose arrivals are the sums of its stages'
#[cfg(test)]
pub(crate) fn test_path(rank: usize, stages: Vec<StageTiming>) -> Timed {
    let retimed: f64 = stages.iter().map(|s| s.retimed_ns).sum();
    let ngspice: f64 = stages.iter().map(|s| s.ngspice_ns).sum();
    Timed {
        design: "comparator".into(),
        point: "tt_n40C_1v80".into(),
        rank,
        startpoint: "a[3]".into(),
        start_edge: Edge::Rise,
        endpoint: "eq".into(),
        end_edge: Edge::Rise,
        ordinary_ns: retimed,
        retimed_ns: retimed,
        ngspice_ns: ngspice,
        stages,
        fanouts: 4,
        switching: Vec::new(),
        step_s: 1e-12,
    }
}
