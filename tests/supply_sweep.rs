mod common;

use common::second_simulation;
use std::path::Path;
use uxtempcorrelate::config::{Config, kit_point};
use uxtempcorrelate::model::Edge;
use uxtempcorrelate::supply::point_delays;

/// The sweep's arc of inv_1 at 1.20 V and 25 C against a deck of its own with a fixed
/// 0.2 ps step. The rise is three times the fall there, so a swapped edge fails.
#[test]
fn inv_1_sweep_delays_match_a_second_simulation() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let config = Config::load(&root.join("config")).unwrap();
    let point = kit_point("tt", 1.2, 25.0).unwrap();
    let cell = config.cell("inv_1").unwrap();
    let kit =
        uxtempcorrelate::kit::read(&config.kit.liberty, &config.kit.lef, std::slice::from_ref(&cell.name)).unwrap();
    let build = root.join("target/tmp/supply_sweep");
    let _ = std::fs::remove_dir_all(&build);

    // the sweep's two edges
    let arcs = point_delays(
        &config,
        &kit,
        &point,
        cell,
        "A",
        &build,
        &root.join("tests/cases"),
        &root.join("decks"),
    )
    .unwrap();
    let delay_ps = |edge| {
        let arc = arcs.iter().find(|a| a.output_edge == edge).unwrap();
        1e3 * arc.delay.unwrap().delay_ns
    };

    // the second simulation, in seconds
    let second = second_simulation("inv_1_supply.sp", "SECOND", 2);
    for (edge, second_ps) in [(Edge::Rise, 1e12 * second[0]), (Edge::Fall, 1e12 * second[1])] {
        let ours = delay_ps(edge);
        assert!(
            (ours - second_ps).abs() < 0.5 + 0.002 * second_ps,
            "{} delay {ours} ps against {second_ps} ps",
            edge.name()
        );
    }
}
