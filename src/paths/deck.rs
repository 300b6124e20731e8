use super::netlist::Linked;
use super::report::{PathReport, Port, Stage};
use super::side::{SideTable, hold, side_state};
use crate::characterize::{START_S, STEP_FRACTION, Setting, ramp, ramp_points, transient_fields};
use crate::config::CellSpec;
use crate::flow::short;
use crate::function::Expr;
use crate::model::{Edge, Header, State};
use crate::spice::deck::number;
use crate::spice::{Circuit, Run, Template};
use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

// Supply pins of every cell netlist
const SUPPLY_PORTS: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

/// What a path deck needs of one library cell
#[derive(Debug, Clone)]
pub struct Cell {
    pub spec: CellSpec,
    pub functions: Vec<(String, Expr)>,
    /// `.subckt` port order of the extracted netlist
    pub ports: Vec<String>,
    pub netlist: PathBuf,
    /// rise and fall capacitance of each input pin, pF
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub tables: Vec<SideTable>,
}

impl Cell {
    fn capacitance(&self, pin: &str, edge: Option<Edge>) -> Result<f64, String> {
        let &(rise, fall) = self
            .capacitance
            .get(pin)
            .ok_or_else(|| format!("{} has no capacitance for pin {pin}", self.spec.name))?;
        Ok(match edge {
            Some(Edge::Rise) => rise,
            Some(Edge::Fall) => fall,
            None => 0.5 * (rise + fall),
        })
    }

    pub fn is_input(&self, pin: &str) -> bool {
        self.spec.inputs.iter().any(|p| p == pin)
    }
}

pub type Cells = BTreeMap<String, Cell>;

/// The boundary that OpenSTA's constraints give every design
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Boundary {
    pub input_slew_ns: f64,
    pub output_load_pf: f64,
}

/// Where the deck runs
#[derive(Debug, Clone, PartialEq)]
pub struct Operating {
    pub point: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub models: PathBuf,
}

/// A stage of the deck with the side levels that it is tied to
#[derive(Debug, Clone, PartialEq)]
pub struct DeckStage {
    pub stage: Stage,
    pub side: State,
}

/// A cell on a path net that is not the path's next stage
#[derive(Debug, Clone, PartialEq)]
pub struct Fanout {
    pub instance: String,
    pub cell: String,
    /// its pins on path nets, with the index of the net
    pub connected: Vec<(String, usize)>,
    pub held: State,
    /// outputs that no level of the held pins keeps still
    pub switching: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct PathDeck {
    pub circuit: Circuit,
    pub stages: Vec<DeckStage>,
    pub fanouts: Vec<Fanout>,
    /// path nets from the input, with the edge of each
    pub edges: Vec<Edge>,
    pub setting: Setting,
    /// pF on each path net that the deck's own elements hold, against OpenSTA's
    pub loads: Vec<(f64, f64)>,
    /// transition that OpenSTA reports at the input port, ns
    pub input_slew_ns: f64,
}

pub struct Templates {
    pub circuit: Template,
    pub run: Template,
    pub crossing: Template,
}

/// Load on a net off the path besides its driver, from the mean of the pins' rise and fall
/// capacitance and the constraints' output load
fn net_load(linked: &Linked, cells: &Cells, net: &str, boundary: &Boundary) -> Result<f64, String> {
    let members = linked.net(net).ok_or_else(|| format!("net {net} was not listed"))?;
    let outputs = members
        .ports
        .iter()
        .filter(|p| linked.outputs.get(*p) == Some(&true))
        .count();
    let mut load = boundary.output_load_pf * outputs as f64;
    for (instance, pin) in &members.pins {
        let cell = cell_of(linked, cells, instance)?;
        if cell.is_input(pin) {
            load += cell.capacitance(pin, None)?;
        }
    }
    Ok(load)
}

fn cell_of<'a>(linked: &Linked, cells: &'a Cells, instance: &str) -> Result<&'a Cell, String> {
    let name = linked
        .cells
        .get(instance)
        .ok_or_else(|| format!("instance {instance} was not listed"))?;
    cells
        .get(name)
        .ok_or_else(|| format!("{instance} is a {name}, which the library lacks"))
}

/// Node names of one instance's ports, in `.subckt` order
fn instance_line(name: &str, cell: &Cell, nodes: &BTreeMap<String, String>) -> Result<String, String> {
    let mut words = vec![format!("x{name}")];
    for port in &cell.ports {
        let node = if SUPPLY_PORTS.contains(&port.as_str()) {
            port.clone()
        } else {
            nodes
                .get(port)
                .cloned()
                .ok_or_else(|| format!("{} port {port} has no node", cell.spec.name))?
        };
        words.push(node);
    }
    words.push(cell.spec.name.clone());
    Ok(words.join(" "))
}

fn rail(level: bool) -> String {
    if level { "VPWR" } else { "VGND" }.to_string()
}

fn capacitor(node: &str, load_pf: f64) -> Option<String> {
    (load_pf > 0.0).then(|| format!("c{node} {node} 0 {}", number(load_pf * 1e-12)))
}

/// The deck of one kept path. `retimed` is the same path timed with the other arcs into
/// its stages disabled.
#[allow(clippy::too_many_arguments)]
pub fn build(
    name: &str,
    design: &str,
    path: &PathReport,
    retimed: &PathReport,
    linked: &Linked,
    cells: &Cells,
    header: &Header,
    boundary: &Boundary,
    operating: &Operating,
    templates: &Templates,
    folder: &std::path::Path,
) -> Result<PathDeck, String> {
    let stages = path.stages()?;
    let (first, last) = match (path.points.first(), path.points.last()) {
        (Some(first), Some(last)) if first.port == Some(Port::Input) && last.port == Some(Port::Output) => {
            (first, last)
        }
        _ => return Err("the path does not run from an input port to an output port".to_string()),
    };
    let vdd = operating.vdd;

    // one threshold a node
    for edge in [Edge::Rise, Edge::Fall] {
        if header.input_threshold(edge) != header.output_threshold(edge) {
            return Err(format!(
                "the library's {} input and output thresholds differ, and a path node has one crossing",
                edge.name()
            ));
        }
    }

    // path nets, from the input port
    let mut nets = vec![
        linked
            .net_of(&first.pin)
            .ok_or_else(|| format!("port {} is on no net", first.pin))?
            .to_string(),
    ];
    let mut edges = vec![first.edge];
    for (k, stage) in stages.iter().enumerate() {
        let input = format!("{}/{}", stage.instance, stage.input);
        if linked.net_of(&input) != Some(nets[k].as_str()) {
            return Err(format!("{input} is not on the path net {}", nets[k]));
        }
        let output = format!("{}/{}", stage.instance, stage.output);
        nets.push(
            linked
                .net_of(&output)
                .ok_or_else(|| format!("{output} is on no net"))?
                .to_string(),
        );
        edges.push(stage.output_edge);
    }
    if linked.net_of(&last.pin) != nets.last().map(String::as_str) {
        return Err(format!("the endpoint {} is not on the last path net", last.pin));
    }
    let index_of: BTreeMap<&str, usize> = nets.iter().enumerate().map(|(k, n)| (n.as_str(), k)).collect();
    if index_of.len() != nets.len() {
        return Err("the path passes one net twice".to_string());
    }

    // stages tied to their sidecar states
    let mut stage_lines = Vec::new();
    let mut deck_stages = Vec::new();
    let mut other_loads = Vec::new();
    let mut includes = BTreeSet::new();
    for (k, stage) in stages.iter().enumerate() {
        let cell = cells
            .get(&stage.cell)
            .ok_or_else(|| format!("{} is a {}, which the library lacks", stage.instance, stage.cell))?;
        let side = side_state(cell, stage)?;
        let mut nodes: BTreeMap<String, String> = side.iter().map(|(pin, level)| (pin.clone(), rail(*level))).collect();
        nodes.insert(stage.input.clone(), format!("p{k}"));
        nodes.insert(stage.output.clone(), format!("p{}", k + 1));
        for (output, _) in &cell.functions {
            if *output != stage.output {
                let node = format!("s{}_{}", k + 1, output.to_lowercase());
                let net = linked.net_of(&format!("{}/{output}", stage.instance));
                let load = match net {
                    Some(net) => net_load(linked, cells, net, boundary)?,
                    None => 0.0,
                };
                other_loads.extend(capacitor(&node, load));
                nodes.insert(output.clone(), node);
            }
        }
        stage_lines.push(format!(
            "* {} {} {} {} to {} {}",
            stage.instance,
            short(&stage.cell),
            stage.input,
            stage.input_edge.name(),
            stage.output,
            stage.output_edge.name()
        ));
        stage_lines.push(instance_line(&format!("s{}", k + 1), cell, &nodes)?);
        includes.insert(cell.netlist.clone());
        deck_stages.push(DeckStage {
            stage: stage.clone(),
            side,
        });
    }

    // every other cell pin on a path net, one fanout an instance
    let mut connected: BTreeMap<&str, Vec<(String, usize)>> = BTreeMap::new();
    for (k, net) in nets.iter().enumerate() {
        let members = linked.net(net).ok_or_else(|| format!("net {net} was not listed"))?;
        for (instance, pin) in &members.pins {
            let cell = cell_of(linked, cells, instance)?;
            let next = stages
                .get(k)
                .is_some_and(|s| s.instance == *instance && s.input == *pin);
            if cell.is_input(pin) && !next {
                connected.entry(instance.as_str()).or_default().push((pin.clone(), k));
            }
        }
    }
    let mut fanout_lines = Vec::new();
    let mut fanouts = Vec::new();
    for (index, (instance, pins)) in connected.into_iter().enumerate() {
        let cell = cell_of(linked, cells, instance)?;
        let names: BTreeSet<String> = pins.iter().map(|(p, _)| p.clone()).collect();
        let (held, switching) = hold(cell, &names)?;
        let mut nodes: BTreeMap<String, String> = held.iter().map(|(pin, level)| (pin.clone(), rail(*level))).collect();
        for (pin, k) in &pins {
            nodes.insert(pin.clone(), format!("p{k}"));
        }
        for (output, _) in &cell.functions {
            let node = format!("f{}_{}", index + 1, output.to_lowercase());
            let net = linked.net_of(&format!("{instance}/{output}"));
            let load = match net {
                Some(net) => net_load(linked, cells, net, boundary)?,
                None => 0.0,
            };
            other_loads.extend(capacitor(&node, load));
            nodes.insert(output.clone(), node);
        }
        let state = if switching.is_empty() {
            "held still".to_string()
        } else {
            format!("{} switching", switching.join(" and "))
        };
        fanout_lines.push(format!("* {instance} {}, {state}", short(&cell.spec.name)));
        fanout_lines.push(instance_line(&format!("f{}", index + 1), cell, &nodes)?);
        includes.insert(cell.netlist.clone());
        fanouts.push(Fanout {
            instance: instance.to_string(),
            cell: cell.spec.name.clone(),
            connected: pins,
            held,
            switching,
        });
    }

    // every output port on a path net, the endpoint among them
    let mut load_lines = Vec::new();
    for (k, net) in nets.iter().enumerate() {
        let members = linked.net(net).ok_or_else(|| format!("net {net} was not listed"))?;
        let outputs = members.ports.iter().filter(|p| linked.outputs.get(*p) == Some(&true));
        for (j, port) in outputs.enumerate() {
            load_lines.push(format!("* output port {port}"));
            load_lines.push(format!(
                "cport{k}_{} p{k} 0 {}",
                j + 1,
                number(boundary.output_load_pf * 1e-12)
            ));
        }
    }
    load_lines.extend(other_loads);

    // the input ramp at the transition that OpenSTA reports at the input port
    let input_slew_ns = first.slew_ns;
    if (input_slew_ns - boundary.input_slew_ns).abs() > INPUT_SLEW_SHARE * boundary.input_slew_ns {
        return Err(format!(
            "OpenSTA reports a {input_slew_ns:.6} ns transition at {}, where the constraints set {} ns",
            first.pin, boundary.input_slew_ns
        ));
    }
    let ramp = ramp(header, first.edge, input_slew_ns);
    let (from, to) = match first.edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };

    // step from the fastest edge, stop well past the longer arrival
    let mut fastest = ramp;
    for report in [path, retimed] {
        for stage in report.stages()? {
            fastest = fastest
                .min(stage.slew_ns * 1e-9 * header.slew_derate_from_library / header.slew_span(stage.output_edge));
        }
    }
    let arrival = path.arrival_ns.max(retimed.arrival_ns) * 1e-9;
    let setting = Setting {
        step: STEP_FRACTION * fastest,
        stop: START_S + ramp + STOP_ARRIVALS * arrival + STOP_PAD_S,
    };

    // circuit
    let mut fields = BTreeMap::new();
    fields.insert("path", name.to_string());
    fields.insert("design", design.to_string());
    fields.insert("point", operating.point.clone());
    fields.insert("models", operating.models.display().to_string());
    fields.insert("process", operating.process.clone());
    fields.insert(
        "includes",
        includes
            .iter()
            .map(|p| format!(".include \"{}\"", p.display()))
            .collect::<Vec<_>>()
            .join("\n"),
    );
    fields.insert("temp", format!("{}", operating.temp));
    fields.insert("vdd", number(vdd));
    fields.insert("ramp_points", ramp_points(from, to, ramp));
    fields.insert("stages", stage_lines.join("\n"));
    fields.insert("fanouts", fanout_lines.join("\n"));
    fields.insert("loads", load_lines.join("\n"));
    let text = templates.circuit.fill(&fields).map_err(|e| e.to_string())?;

    // what the deck holds on each path net against OpenSTA's Cap column
    let caps: Vec<Option<f64>> = std::iter::once(first.cap_pf)
        .chain(stages.iter().map(|s| Some(s.load_pf)))
        .collect();
    let loads = check_loads(&text, cells, &nets, &edges, &caps)?;
    Ok(PathDeck {
        circuit: Circuit {
            path: folder.join(format!("{name}.sp")),
            text,
            includes: includes.into_iter().collect(),
        },
        stages: deck_stages,
        fanouts,
        edges,
        setting,
        loads,
        input_slew_ns,
    })
}

/// What the finished deck holds on each path net `p0`, `p1` and so on, read from its own
/// text: the Liberty capacitance of every cell input on the node, for the net's edge, and
/// every capacitor from the node to ground. Any other element on the node, or a node
/// without exactly one driver, fails. Returns pins and capacitors in pF.
pub fn held_loads(text: &str, cells: &Cells, edges: &[Edge]) -> Result<Vec<(f64, f64)>, String> {
    let path_net = |node: &str| -> Option<usize> {
        node.strip_prefix('p')
            .filter(|k| !k.is_empty() && k.bytes().all(|b| b.is_ascii_digit()))
            .and_then(|k| k.parse::<usize>().ok())
            .filter(|k| *k < edges.len())
    };
    let mut held = vec![(0.0, 0.0); edges.len()];
    let mut drivers = vec![0usize; edges.len()];
    for line in text.lines().map(str::trim) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match line.chars().next().map(|c| c.to_ascii_lowercase()) {
            // cell pins
            Some('x') => {
                let (Some(name), Some(nodes)) = (words.last(), words.get(1..words.len() - 1)) else {
                    return Err(format!("an instance without nodes: {line}"));
                };
                let cell = cells
                    .get(*name)
                    .ok_or_else(|| format!("the deck instantiates {name}, which the library lacks: {line}"))?;
                if nodes.len() != cell.ports.len() {
                    return Err(format!("{} takes {} nodes: {line}", cell.spec.name, cell.ports.len()));
                }
                for (port, node) in cell.ports.iter().zip(nodes) {
                    match path_net(node) {
                        Some(k) if cell.is_input(port) => held[k].0 += cell.capacitance(port, Some(edges[k]))?,
                        Some(k) => drivers[k] += 1,
                        None => {}
                    }
                }
            }

            // capacitors to ground
            Some('c') => {
                let [_, first, second, value] = words[..] else {
                    return Err(format!("a capacitor that the load check cannot read: {line}"));
                };
                let on = match (path_net(first), path_net(second)) {
                    (Some(k), None) if second == "0" => Some(k),
                    (None, Some(k)) if first == "0" => Some(k),
                    (None, None) => None,
                    _ => return Err(format!("a capacitor on a path net that does not go to ground: {line}")),
                };
                if let Some(k) = on {
                    let farads = value
                        .parse::<f64>()
                        .ok()
                        .filter(|v| v.is_finite() && *v >= 0.0)
                        .ok_or_else(|| format!("a capacitor without a value in farads: {line}"))?;
                    held[k].1 += farads * 1e12;
                }
            }
            // the primary input, and any other element on a path net
            Some('*' | '.') | None => {}
            _ => {
                let on: Vec<usize> = words.iter().skip(1).filter_map(|w| path_net(w)).collect();
                match (words.first().map(|w| w.to_ascii_lowercase()), &on[..]) {
                    (_, []) => {}
                    (Some(name), [0]) if name == "vin" && words.get(1) == Some(&"p0") => drivers[0] += 1,
                    _ => {
                        return Err(format!(
                            "an element on a path net that the load check does not count: {line}"
                        ));
                    }
                }
            }
        }
    }

    // one driver a path net
    if let Some(k) = drivers.iter().position(|d| *d != 1) {
        return Err(format!("path net p{k} has {} drivers in the deck", drivers[k]));
    }
    Ok(held)
}

/// The deck's own load on every path net against OpenSTA's Cap column, within what
/// OpenSTA prints. Returns ours and theirs in pF.
fn check_loads(
    text: &str,
    cells: &Cells,
    nets: &[String],
    edges: &[Edge],
    caps: &[Option<f64>],
) -> Result<Vec<(f64, f64)>, String> {
    let held = held_loads(text, cells, edges)?;
    let mut loads = Vec::new();
    for ((net, (pins, capacitors)), cap) in nets.iter().zip(held).zip(caps) {
        let ours = pins + capacitors;
        let theirs = cap.ok_or_else(|| format!("OpenSTA printed no load on net {net}"))?;
        if (ours - theirs).abs() > LOAD_TOLERANCE_PF {
            return Err(format!(
                "the deck holds {ours:.6} pF on net {net} ({pins:.6} pF of cell pins and {capacitors:.6} pF of capacitors), where OpenSTA gives {theirs:.6} pF"
            ));
        }
        loads.push((ours, theirs));
    }
    Ok(loads)
}

// OpenSTA prints loads to six decimals of a pF
pub const LOAD_TOLERANCE_PF: f64 = 2e-6;

// The input transition against the constraints', and the deck's against OpenSTA's
pub const INPUT_SLEW_SHARE: f64 = 0.01;

// Stop past the arrival, where every path net must have settled
pub const STOP_ARRIVALS: f64 = 1.5;
pub const STOP_PAD_S: f64 = 1e-9;

/// Numbers that the run prints after its end time, four a path net
pub const PER_NODE: usize = 4;

/// The transient of one deck, with the crossings of every path net
pub fn run(
    deck: &PathDeck,
    tag: &str,
    setting: &Setting,
    header: &Header,
    vdd: f64,
    templates: &Templates,
) -> Result<Run, String> {
    let mut crossings = Vec::new();
    let mut values = Vec::new();
    for (k, edge) in deck.edges.iter().enumerate() {
        let node = format!("p{k}");
        let (first, last) = header.slew_levels(*edge);
        let mut fields = BTreeMap::new();
        fields.insert("node", node.clone());
        fields.insert("middle", number(vdd * header.output_threshold(*edge) / 100.0));
        fields.insert("first_level", number(vdd * first / 100.0));
        fields.insert("last_level", number(vdd * last / 100.0));
        fields.insert("edge", edge.name().to_string());
        crossings.push(templates.crossing.fill(&fields).map_err(|e| e.to_string())?);
        values.push(format!("$&middle_{node} $&first_{node} $&last_{node} $&settled_{node}"));
    }
    let mut fields = BTreeMap::new();
    fields.insert("tag", tag.to_string());
    transient_fields(&mut fields, setting);
    fields.insert("crossings", crossings.join(""));
    fields.insert("values", values.join(" "));
    let text = templates.run.fill(&fields).map_err(|e| e.to_string())?;
    Ok(Run {
        tag: tag.to_string(),
        text,
        outcomes: vec![(tag.to_string(), 1 + PER_NODE * deck.edges.len())],
        cost: setting.points() * (deck.stages.len() + deck.fanouts.len()) as f64,
    })
}

#[cfg(test)]
mod tests {
    use super::super::prepare::committed_cell as cell;
    use super::super::report::PathPoint;
    use super::*;
    use std::path::Path;

    fn point(pin: &str, cell: Option<&str>, port: Option<Port>, edge: Edge, cap: Option<f64>, time: f64) -> PathPoint {
        PathPoint {
            pin: pin.into(),
            cell: cell.map(|c| format!("sky130_fd_sc_hd__{c}")),
            port,
            edge,
            cap_pf: cap,
            slew_ns: 0.05,
            delay_ns: 0.0,
            time_ns: time,
        }
    }

    /// a -> _1_ inv_1 -> n1 -> _2_ inv_1 -> y, with n1 also on _3_ inv_1 and _4_ nand2_1,
    /// _3_ driving _5_ nand2_1 B, and `middle` naming output ports on n1
    struct Chain {
        cells: Cells,
        linked: Linked,
        path: PathReport,
        boundary: Boundary,
        header: Header,
        templates: Templates,
        operating: Operating,
        /// OpenSTA's load on n1 without ports
        n1_pins: f64,
    }

    impl Chain {
        fn new(middle: &[&str]) -> Chain {
            use Edge::{Fall, Rise};
            let cells: Cells = ["inv_1", "nand2_1"]
                .iter()
                .map(|c| (format!("sky130_fd_sc_hd__{c}"), cell(c)))
                .collect();
            let inverter_a = cells["sky130_fd_sc_hd__inv_1"].capacitance["A"];
            let nand_a = cells["sky130_fd_sc_hd__nand2_1"].capacitance["A"];
            let ports: String = middle.iter().map(|p| format!("UXTC_PORT {p} output\n")).collect();
            let on_n1: String = middle.iter().map(|p| format!(" port={p}")).collect();
            let linked = Linked::parse(&format!(
                "UXTC_INSTANCE _1_ sky130_fd_sc_hd__inv_1\nUXTC_INSTANCE _2_ sky130_fd_sc_hd__inv_1\n\
                 UXTC_INSTANCE _3_ sky130_fd_sc_hd__inv_1\nUXTC_INSTANCE _4_ sky130_fd_sc_hd__nand2_1\n\
                 UXTC_INSTANCE _5_ sky130_fd_sc_hd__nand2_1\n\
                 UXTC_PORT a input\nUXTC_PORT y output\n{ports}\
                 UXTC_NET a pin=_1_/A port=a\nUXTC_NET n1 pin=_2_/A pin=_3_/A pin=_4_/A pin=_1_/Y{on_n1}\n\
                 UXTC_NET n3 pin=_5_/B pin=_3_/Y\nUXTC_NET y pin=_2_/Y port=y\n"
            ))
            .unwrap();
            let boundary = Boundary {
                input_slew_ns: 0.1,
                output_load_pf: 0.01,
            };
            let n1_pins = 2.0 * inverter_a.1 + nand_a.1;
            let n1 = n1_pins + boundary.output_load_pf * middle.len() as f64;
            let mut input = point("a", None, Some(Port::Input), Rise, Some(inverter_a.0), 0.0);
            input.slew_ns = 0.1;
            let path = PathReport {
                startpoint: "a".into(),
                endpoint: "y".into(),
                group: "vclk".into(),
                points: vec![
                    input,
                    point("_1_/A", Some("inv_1"), None, Rise, None, 0.0),
                    point("_1_/Y", Some("inv_1"), None, Fall, Some(n1), 0.05),
                    point("_2_/A", Some("inv_1"), None, Fall, None, 0.05),
                    point("_2_/Y", Some("inv_1"), None, Rise, Some(0.01), 0.12),
                    point("y", None, Some(Port::Output), Rise, None, 0.12),
                ],
                arrival_ns: 0.12,
                required_ns: 100.0,
                slack_ns: 99.88,
            };
            Chain {
                cells,
                linked,
                path,
                boundary,
                header: Header::sky130_hd(),
                templates: Templates {
                    circuit: Template::load(Path::new("decks/paths"), "path.sp").unwrap(),
                    run: Template::load(Path::new("decks/paths"), "path_run.sp").unwrap(),
                    crossing: Template::load(Path::new("decks/paths"), "path_crossing.sp").unwrap(),
                },
                operating: Operating {
                    point: "tt_025C_1v80".into(),
                    process: "tt".into(),
                    vdd: 1.8,
                    temp: 25.0,
                    models: PathBuf::from("models.lib"),
                },
                n1_pins,
            }
        }

        fn build(&self, path: &PathReport) -> Result<PathDeck, String> {
            build(
                "t",
                "t",
                path,
                path,
                &self.linked,
                &self.cells,
                &self.header,
                &self.boundary,
                &self.operating,
                &self.templates,
                Path::new("."),
            )
        }

        /// The deck's load check on a text of our own
        fn check(&self, text: &str) -> Result<Vec<(f64, f64)>, String> {
            let nets = ["a", "n1", "y"].map(String::from);
            let edges = [Edge::Rise, Edge::Fall, Edge::Rise];
            let caps: Vec<Option<f64>> = [0, 2, 4].iter().map(|k| self.path.points[*k].cap_pf).collect();
            check_loads(text, &self.cells, &nets, &edges, &caps)
        }
    }

    #[test]
    fn a_fanout_that_no_state_holds_switches_in_the_deck_with_its_own_load() {
        let chain = Chain::new(&[]);
        let nand_b = chain.cells["sky130_fd_sc_hd__nand2_1"].capacitance["B"];
        let deck = chain.build(&chain.path).unwrap();

        // the inverter switches, the nand2_1 is held by B low
        assert_eq!(deck.fanouts.len(), 2);
        assert_eq!(deck.fanouts[0].instance, "_3_");
        assert_eq!(deck.fanouts[0].switching, ["Y"]);
        assert_eq!(deck.fanouts[1].instance, "_4_");
        assert!(deck.fanouts[1].switching.is_empty());
        let text = &deck.circuit.text;
        assert!(
            text.contains("* _3_ inv_1, Y switching\nxf1 p1 VGND VNB VPB VPWR f1_y sky130_fd_sc_hd__inv_1"),
            "{text}"
        );
        assert!(
            text.contains("xf2 p1 VGND VGND VNB VPB VPWR f2_y sky130_fd_sc_hd__nand2_1"),
            "{text}"
        );

        // the inverter's output carries its own fanout, a nand2_1 B, and the endpoint its port
        let load = number(0.5 * (nand_b.0 + nand_b.1) * 1e-12);
        assert!(text.contains(&format!("cf1_y f1_y 0 {load}")), "{text}");
        assert!(text.contains("* output port y\ncport2_1 p2 0 1.000000e-14"), "{text}");

        // a load off OpenSTA's by more than 2e-6 pF fails, either way
        let with_cap = |cap: f64| {
            let mut other = chain.path.clone();
            other.points[2].cap_pf = Some(cap);
            chain.build(&other)
        };
        let n1 = chain.n1_pins;
        assert!(with_cap(n1 + 1.9e-6).is_ok());
        assert!(with_cap(n1 + 2.1e-6).unwrap_err().contains("OpenSTA gives"));
        assert!(with_cap(n1 - 1.9e-6).is_ok());
        assert!(with_cap(n1 - 2.1e-6).unwrap_err().contains("OpenSTA gives"));

        // the run measures every path net
        let run = run(&deck, "t", &deck.setting, &chain.header, 1.8, &chain.templates).unwrap();
        assert_eq!(run.outcomes, [("t".to_string(), 1 + 3 * PER_NODE)]);
        assert!(
            run.text.contains("meas tran middle_p2 when v(p2)=9.000000e-1 rise=1"),
            "{}",
            run.text
        );
    }

    #[test]
    fn a_port_on_a_middle_net_gets_its_load_and_the_check_reads_the_deck_itself() {
        // two output ports on n1 besides its three pins
        let chain = Chain::new(&["m", "q"]);
        let deck = chain.build(&chain.path).unwrap();
        let text = &deck.circuit.text;
        assert!(text.contains("* output port m\ncport1_1 p1 0 1.000000e-14\n"), "{text}");
        assert!(text.contains("* output port q\ncport1_2 p1 0 1.000000e-14\n"), "{text}");
        let held = held_loads(text, &chain.cells, &deck.edges).unwrap();
        assert!((held[1].0 - chain.n1_pins).abs() < 1e-9, "{held:?}");
        assert!((held[1].1 - 0.02).abs() < 1e-9, "{held:?}");
        assert!((deck.loads[1].0 - deck.loads[1].1).abs() <= LOAD_TOLERANCE_PF);

        // the same deck with one port's capacitor, a held fanout or a stage's input dropped
        assert!(chain.check(text).is_ok());
        let without = |line: &str| {
            assert!(text.contains(line), "{line}");
            chain.check(&text.replace(line, ""))
        };
        assert!(
            without("cport1_2 p1 0 1.000000e-14\n")
                .unwrap_err()
                .contains("0.010000 pF of capacitors")
        );
        assert!(
            without("xf2 p1 VGND VGND VNB VPB VPWR f2_y sky130_fd_sc_hd__nand2_1\n")
                .unwrap_err()
                .contains("on net n1")
        );
        assert!(
            without("xs2 p1 VGND VNB VPB VPWR p2 sky130_fd_sc_hd__inv_1\n")
                .unwrap_err()
                .contains("p2 has 0 drivers")
        );

        // another element on a path net, a second driver, or none
        assert!(
            chain
                .check(&format!("{text}cbridge p1 vpwr 1e-15\n"))
                .unwrap_err()
                .contains("ground")
        );
        assert!(
            chain
                .check(&format!("{text}rleak p1 0 1e9\n"))
                .unwrap_err()
                .contains("does not count")
        );
        assert!(
            chain
                .check(&format!("{text}vextra p2 0 dc 0\n"))
                .unwrap_err()
                .contains("does not count")
        );
        assert!(
            chain
                .check(&format!(
                    "{text}xdrive VGND VGND VGND VNB VPB VPWR p1 sky130_fd_sc_hd__nand2_1\n"
                ))
                .unwrap_err()
                .contains("p1 has 2 drivers")
        );
        assert!(
            chain
                .check(&text.replace("xs1 p0 VGND VNB VPB VPWR p1 sky130_fd_sc_hd__inv_1\n", ""))
                .unwrap_err()
                .contains("p1 has 0 drivers")
        );

        // a capacitor between path nets, one that the check cannot read, or an unknown cell
        assert!(
            chain
                .check(&format!("{text}cbridge p1 p2 1e-15\n"))
                .unwrap_err()
                .contains("ground")
        );
        assert!(
            chain
                .check(&format!("{text}cextra p1 0\n"))
                .unwrap_err()
                .contains("cannot read")
        );
        assert!(
            chain
                .check(&format!("{text}cextra p1 0 1f\n"))
                .unwrap_err()
                .contains("farads")
        );
        assert!(
            chain
                .check(&format!(
                    "{text}xextra p1 VGND VNB VPB VPWR n9 sky130_fd_sc_hd__buf_1\n"
                ))
                .unwrap_err()
                .contains("lacks")
        );

        // OpenSTA's load without the ports fails against the deck that holds them
        let mut unported = chain.path.clone();
        unported.points[2].cap_pf = Some(chain.n1_pins);
        assert!(
            chain
                .build(&unported)
                .unwrap_err()
                .contains("0.020000 pF of capacitors")
        );
    }

    #[test]
    fn the_input_ramp_takes_the_transition_that_opensta_reports() {
        let chain = Chain::new(&[]);
        let with_slew = |slew: f64| {
            let mut other = chain.path.clone();
            other.points[0].slew_ns = slew;
            chain.build(&other)
        };

        // within 1% of the constraints' 0.1 ns either way, and the deck ramps at OpenSTA's
        // figure
        let deck = with_slew(0.1009).unwrap();
        assert_eq!(deck.input_slew_ns, 0.1009);
        let ramped = ramp_points(0.0, 1.8, ramp(&chain.header, Edge::Rise, 0.1009));
        assert!(
            deck.circuit.text.contains(&format!("vin p0 0 pwl({ramped})")),
            "{}",
            deck.circuit.text
        );
        assert!(with_slew(0.0991).is_ok());
        assert!(with_slew(0.1011).unwrap_err().contains("0.101100 ns transition"));
        assert!(with_slew(0.0989).is_err());

        // a report that reads 0.300000 where the constraints say 0.1
        let message = with_slew(0.3).unwrap_err();
        assert!(message.contains("0.300000 ns transition at a"), "{message}");
        assert!(message.contains("constraints set 0.1 ns"), "{message}");
    }
}
