use super::deck::Cells;
use super::report::PathReport;
use std::path::PathBuf;

fn tcl_name(name: &str) -> String {
    format!("{{{name}}}")
}

/// The Tcl that times each kept path again with every other arc into its stages disabled.
/// Each report goes to its own file.
pub fn retime_script(paths: &[PathReport], cells: &Cells, reports: &[PathBuf]) -> std::result::Result<String, String> {
    let mut text = String::new();
    for (path, report) in paths.iter().zip(reports) {
        let stages = path.stages()?;
        let mut disabled = Vec::new();
        for stage in &stages {
            let cell = cells
                .get(&stage.cell)
                .ok_or_else(|| format!("{} is a {}, which the library lacks", stage.instance, stage.cell))?;
            for pin in cell.spec.inputs.iter().filter(|p| **p != stage.input) {
                disabled.push(format!(
                    "-from {pin} -to {} [get_cells {}]",
                    stage.output,
                    tcl_name(&stage.instance)
                ));
            }
        }

        // the path's own pins and edges
        let mut words = vec!["report_checks".to_string()];
        for (k, point) in path.points.iter().enumerate() {
            let object = match point.port {
                Some(_) => format!("[get_ports {}]", tcl_name(&point.pin)),
                None => format!("[get_pins {}]", tcl_name(&point.pin)),
            };
            let place = if k == 0 {
                "from"
            } else if k + 1 == path.points.len() {
                "to"
            } else {
                "through"
            };
            words.push(format!("-{}_{place} {object}", point.edge.name()));
        }
        words.push("-fields {slew cap input_pins} -digits 6".to_string());
        words.push(format!("> {}", tcl_name(&report.display().to_string())));

        text.push_str(&format!(
            "# {} {} to {} {}\n",
            path.startpoint,
            path.points[0].edge.name(),
            path.endpoint,
            path.points[path.points.len() - 1].edge.name()
        ));
        for arc in &disabled {
            text.push_str(&format!("set_disable_timing {arc}\n"));
        }
        text.push_str(&words.join(" "));
        text.push('\n');
        for arc in &disabled {
            text.push_str(&format!("unset_disable_timing {arc}\n"));
        }
    }
    Ok(text)
}

/// The same pins and edges in the same order
pub fn same_path(kept: &PathReport, retimed: &PathReport) -> bool {
    kept.points.len() == retimed.points.len()
        && kept
            .points
            .iter()
            .zip(&retimed.points)
            .all(|(a, b)| a.pin == b.pin && a.edge == b.edge)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::Edge;
    use crate::paths::prepare::committed_cell;
    use crate::paths::report::ripple_adder_reports;

    #[test]
    fn the_retiming_disables_every_other_arc_into_each_stage() {
        let paths = ripple_adder_reports();
        let mut cells: Cells = ["clkbuf_8", "inv_1", "nand2_1", "fa_1"]
            .iter()
            .map(|name| (format!("sky130_fd_sc_hd__{name}"), committed_cell(name)))
            .collect();
        let script = retime_script(&paths[..1], &cells, &[PathBuf::from("p1.rpt")]).unwrap();

        // the other inputs of a nand2_1 and of an fa_1 stage
        assert!(
            script.contains("set_disable_timing -from B -to Y [get_cells {_53_}]\n"),
            "{script}"
        );
        assert!(script.contains("set_disable_timing -from A -to COUT [get_cells {bit_[0].adder}]\n"));
        assert!(script.contains("set_disable_timing -from CIN -to COUT [get_cells {bit_[0].adder}]\n"));
        assert!(!script.contains("-from B -to COUT [get_cells {bit_[0].adder}]"));
        assert!(script.contains("unset_disable_timing -from B -to Y [get_cells {_53_}]\n"));

        // the path's own pins and edges, then its report file
        assert!(
            script.contains("report_checks -rise_from [get_ports {subtract}] -rise_through [get_pins {sub_drive/A}]")
        );
        assert!(script.contains("-fall_through [get_pins {bit_[0].adder/COUT}]"));
        assert!(
            script.contains("-rise_to [get_ports {overflow}] -fields {slew cap input_pins} -digits 6 > {p1.rpt}\n")
        );

        // a stage of a cell that the library lacks
        cells.remove("sky130_fd_sc_hd__fa_1");
        assert!(retime_script(&paths[..1], &cells, &[PathBuf::from("p1.rpt")]).is_err());
    }

    #[test]
    fn a_retimed_report_must_hold_the_same_pins_and_edges() {
        let paths = ripple_adder_reports();
        assert!(same_path(&paths[0], &paths[0].clone()));
        assert!(!same_path(&paths[0], &paths[1]));
        let mut flipped = paths[0].clone();
        flipped.points[3].edge = Edge::Fall;
        assert!(!same_path(&paths[0], &flipped));
    }
}
