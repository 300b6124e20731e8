use crate::spice::deck::number;
use std::collections::BTreeMap;

// Options of every transient
pub const TRANSIENT_GMIN: f64 = 1e-12;
pub const INTEGRATION: &str = "gear";

// We tighten ngspice's truncation error control from its defaults (reltol 1e-3, trtol 7),
// so that a two-stage cell's fast inner edge under a slow output edge is resolved. The
// step check of make test holds delay and energy between a step and its half.
pub const TRANSIENT_RELTOL: f64 = 1e-4;
pub const TRANSIENT_TRTOL: f64 = 1.0;

// Time points of one run
pub const MAX_TIME_POINTS: f64 = 400_000.0;

// ngspice's echo keeps six digits, so a printed time may sit this share below the stop
pub const PRINTED_PRECISION: f64 = 1e-5;

/// Maximum step and stop, in seconds
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Setting {
    pub step: f64,
    pub stop: f64,
}

impl Setting {
    pub fn points(&self) -> f64 {
        self.stop / self.step
    }
}

/// Every transient run sets all of these, so that none depends on what ran before it in
/// the same ngspice process.
pub fn transient_fields(fields: &mut BTreeMap<&str, String>, setting: &Setting) {
    fields.insert("gmin", format!("{TRANSIENT_GMIN:e}"));
    fields.insert("method", INTEGRATION.to_string());
    fields.insert("reltol", format!("{TRANSIENT_RELTOL:e}"));
    fields.insert("trtol", number(TRANSIENT_TRTOL));
    fields.insert("itl1", super::DC_ITERATIONS.to_string());
    fields.insert("step", number(setting.step));
    fields.insert("stop", number(setting.stop));
}

/// A printed end time within the printed precision below the stop counts as reaching it.
pub fn stopped_early(end_time: f64, setting: &Setting) -> Option<String> {
    (end_time < setting.stop * (1.0 - PRINTED_PRECISION)).then(|| {
        format!(
            "the transient stopped at {end_time:e} s, before its stop time {:e} s",
            setting.stop
        )
    })
}
