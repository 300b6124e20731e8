use nom::branch::alt;
use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::{char, digit1, space0, space1};
use nom::combinator::{eof, map_res, opt, recognize, value, verify};
use nom::error::{Error, ErrorKind};
use nom::multi::separated_list1;
use nom::sequence::{preceded, terminated};
use nom::{IResult, Parser};

use crate::model::Edge;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Port {
    Input,
    Output,
}

/// One line of a path with a pin, a port's `(in)`/`(out)` or an instance pin's `(cell)`
#[derive(Debug, Clone, PartialEq)]
pub struct PathPoint {
    pub pin: String,
    pub cell: Option<String>,
    pub port: Option<Port>,
    pub edge: Edge,
    pub cap_pf: Option<f64>,
    pub slew_ns: f64,
    pub delay_ns: f64,
    pub time_ns: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathReport {
    pub startpoint: String,
    pub endpoint: String,
    pub group: String,
    /// From the input port to the output port, without the clock and external delay lines
    pub points: Vec<PathPoint>,
    pub arrival_ns: f64,
    pub required_ns: f64,
    pub slack_ns: f64,
}

/// One cell on the path, from its input pin line to its output pin line
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub input_edge: Edge,
    pub output: String,
    pub output_edge: Edge,
    pub delay_ns: f64,
    pub slew_ns: f64,
    pub load_pf: f64,
}

impl PathReport {
    pub fn stages(&self) -> Result<Vec<Stage>, String> {
        link(&self.points).map_err(|(index, message)| format!("point {}: {message}", index + 1))
    }
}

/// Reads every path of a `report_checks -fields {slew cap input_pins} -digits 6` report
pub fn parse(text: &str) -> Result<Vec<PathReport>, String> {
    let mut lines = Vec::new();
    for (index, text) in text.lines().enumerate() {
        let number = index + 1;
        let line = read_line(text).ok_or_else(|| format!("line {number}: cannot read `{text}`"))?;
        if line == Line::NoPaths {
            return Err(format!("line {number}: OpenSTA found no paths"));
        }
        lines.push((number, text, line));
    }

    let mut cursor = Cursor {
        lines: &lines,
        next: 0,
        path_line: 0,
    };
    let mut paths = Vec::new();
    loop {
        while cursor.peek() == Some(&Line::Blank) {
            cursor.next += 1;
        }
        if cursor.peek().is_none() {
            break;
        }
        paths.push(read_path(&mut cursor)?);
    }
    if paths.is_empty() {
        return Err("the report holds no path".to_string());
    }
    Ok(paths)
}

// Line grammar

#[derive(Debug, Clone, PartialEq)]
enum Line {
    Blank,
    NoPaths,
    Startpoint(String, String),
    Endpoint(String, String),
    PathGroup(String),
    PathType(String),
    Columns,
    Separator,
    ClockEdge,
    ClockNetworkDelay,
    ClockReconvergence,
    InputExternalDelay { edge: Edge, time: f64 },
    OutputExternalDelay { time: f64 },
    Point(PathPoint),
    DataArrival(f64),
    DataRequired(f64),
    Slack { value: f64, met: bool },
}

#[derive(Debug, Clone, PartialEq)]
enum Description<'a> {
    ClockEdge,
    ClockNetworkDelay,
    ClockReconvergence,
    InputExternalDelay,
    OutputExternalDelay,
    DataArrival,
    DataRequired,
    Slack(bool),
    Pin(&'a str, &'a str),
}

type Parsed<'a, O> = IResult<&'a str, O>;

fn read_line(text: &str) -> Option<Line> {
    alt((
        whole(value(Line::Blank, space0)),
        whole(value(Line::NoPaths, tag("No paths found."))),
        whole(labelled_point("Startpoint: ")).map(|(name, kind)| Line::Startpoint(name, kind)),
        whole(labelled_point("Endpoint: ")).map(|(name, kind)| Line::Endpoint(name, kind)),
        whole(preceded(tag("Path Group: "), name)).map(|group| Line::PathGroup(group.to_string())),
        whole(preceded(tag("Path Type: "), name)).map(|kind| Line::PathType(kind.to_string())),
        whole(value(
            Line::Columns,
            (
                space0,
                tag("Cap"),
                space1,
                tag("Slew"),
                space1,
                tag("Delay"),
                space1,
                tag("Time"),
                space1,
                tag("Description"),
            ),
        )),
        whole(value(Line::Separator, take_while1(|c| c == '-'))),
        whole(timing),
    ))
    .parse(text)
    .ok()
    .map(|(_, line)| line)
}

/// Each alternative must reach the end of the line, so that a partial match falls through to the next one
fn whole<'a, O>(
    parser: impl Parser<&'a str, Output = O, Error = Error<&'a str>>,
) -> impl Parser<&'a str, Output = O, Error = Error<&'a str>> {
    terminated(parser, (space0, eof))
}

fn name(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| !c.is_whitespace()).parse(input)
}

fn labelled_point<'a>(label: &'static str) -> impl Parser<&'a str, Output = (String, String), Error = Error<&'a str>> {
    preceded(tag(label), (name, tag(" ("), take_while1(|c| c != ')'), char(')')))
        .map(|(name, _, kind, _)| (name.to_string(), kind.to_string()))
}

/// A figure as `-digits 6` prints it. Fewer digits could flip a verdict near a limit, so a
/// report printed at OpenSTA's default of two fails.
fn number(input: &str) -> Parsed<'_, f64> {
    verify(
        map_res(
            recognize((
                opt(char('-')),
                digit1,
                char('.'),
                verify(digit1, |digits: &str| digits.len() == 6),
            )),
            str::parse::<f64>,
        ),
        |value: &f64| value.is_finite(),
    )
    .parse(input)
}

fn edge(input: &str) -> Parsed<'_, Edge> {
    alt((value(Edge::Rise, char('^')), value(Edge::Fall, char('v')))).parse(input)
}

fn description(input: &str) -> Parsed<'_, Description<'_>> {
    alt((
        value(Description::ClockNetworkDelay, tag("clock network delay (ideal)")),
        value(Description::ClockReconvergence, tag("clock reconvergence pessimism")),
        value(
            Description::ClockEdge,
            (tag("clock "), name, alt((tag(" (rise edge)"), tag(" (fall edge)")))),
        ),
        value(Description::InputExternalDelay, tag("input external delay")),
        value(Description::OutputExternalDelay, tag("output external delay")),
        value(Description::DataArrival, tag("data arrival time")),
        value(Description::DataRequired, tag("data required time")),
        value(Description::Slack(true), tag("slack (MET)")),
        value(Description::Slack(false), tag("slack (VIOLATED)")),
        (
            name,
            tag(" ("),
            take_while1(|c: char| c != ')' && !c.is_whitespace()),
            char(')'),
        )
            .map(|(pin, _, within, _)| Description::Pin(pin, within)),
    ))
    .parse(input)
}

/// A line of the Cap, Slew, Delay and Time columns, where the count of numbers and the edge mark must fit the description
fn timing(input: &str) -> Parsed<'_, Line> {
    let (rest, (numbers, _, edge, description)) = (
        preceded(space0, separated_list1(space1, number)),
        space1,
        opt(terminated(edge, char(' '))),
        description,
    )
        .parse(input)?;
    let line = match (numbers.as_slice(), edge, description) {
        ([_, _, _], None, Description::ClockEdge) => Line::ClockEdge,
        ([_, _], None, Description::ClockNetworkDelay) => Line::ClockNetworkDelay,
        ([_, _], None, Description::ClockReconvergence) => Line::ClockReconvergence,
        ([_, time], Some(edge), Description::InputExternalDelay) => Line::InputExternalDelay { edge, time: *time },
        ([_, time], None, Description::OutputExternalDelay) => Line::OutputExternalDelay { time: *time },
        ([slew, delay, time], Some(edge), Description::Pin(pin, within)) => {
            Line::Point(point(pin, within, edge, None, [*slew, *delay, *time]))
        }
        ([cap, slew, delay, time], Some(edge), Description::Pin(pin, within)) => {
            Line::Point(point(pin, within, edge, Some(*cap), [*slew, *delay, *time]))
        }
        ([time], None, Description::DataArrival) => Line::DataArrival(*time),
        ([time], None, Description::DataRequired) => Line::DataRequired(*time),
        ([time], None, Description::Slack(met)) => Line::Slack { value: *time, met },
        _ => return Err(nom::Err::Error(Error::new(input, ErrorKind::Verify))),
    };
    Ok((rest, line))
}

fn point(pin: &str, within: &str, edge: Edge, cap_pf: Option<f64>, columns: [f64; 3]) -> PathPoint {
    let [slew_ns, delay_ns, time_ns] = columns;
    let (cell, port) = match within {
        "in" => (None, Some(Port::Input)),
        "out" => (None, Some(Port::Output)),
        cell => (Some(cell.to_string()), None),
    };
    PathPoint {
        pin: pin.to_string(),
        cell,
        port,
        edge,
        cap_pf,
        slew_ns,
        delay_ns,
        time_ns,
    }
}

// Path layout

struct Cursor<'a> {
    lines: &'a [(usize, &'a str, Line)],
    next: usize,
    path_line: usize,
}

impl<'a> Cursor<'a> {
    fn peek(&self) -> Option<&'a Line> {
        self.lines.get(self.next).map(|(_, _, line)| line)
    }

    fn expect<T>(&mut self, what: &str, pick: impl Fn(&'a Line) -> Option<T>) -> Result<(usize, T), String> {
        let Some((number, text, line)) = self.lines.get(self.next) else {
            let last = self.lines.last().map_or(0, |(number, _, _)| *number);
            return Err(format!(
                "the report is cut short after line {last}, before the {what} line of the path at line {}",
                self.path_line
            ));
        };
        match pick(line) {
            Some(found) => {
                self.next += 1;
                Ok((*number, found))
            }
            None => Err(format!("line {number}: expected the {what} line, found `{text}`")),
        }
    }

    fn pass(&mut self, what: &str, wanted: Line) -> Result<(), String> {
        self.expect(what, |line| (*line == wanted).then_some(())).map(|_| ())
    }
}

fn read_path(cursor: &mut Cursor) -> Result<PathReport, String> {
    cursor.path_line = cursor.lines[cursor.next].0;

    // Header
    let (start_line, (startpoint, start_kind)) = cursor.expect("Startpoint", |line| match line {
        Line::Startpoint(name, kind) => Some((name.clone(), kind.clone())),
        _ => None,
    })?;
    let (end_line, (endpoint, end_kind)) = cursor.expect("Endpoint", |line| match line {
        Line::Endpoint(name, kind) => Some((name.clone(), kind.clone())),
        _ => None,
    })?;
    let (_, group) = cursor.expect("Path Group", |line| match line {
        Line::PathGroup(group) => Some(group.clone()),
        _ => None,
    })?;
    let (type_line, path_type) = cursor.expect("Path Type", |line| match line {
        Line::PathType(kind) => Some(kind.clone()),
        _ => None,
    })?;
    cursor.pass("blank", Line::Blank)?;
    cursor.pass("column header", Line::Columns)?;
    cursor.pass("dashed", Line::Separator)?;

    // Data arrival
    cursor.pass("launch clock edge", Line::ClockEdge)?;
    cursor.pass("clock network delay", Line::ClockNetworkDelay)?;
    let (launch_line, (launch_edge, launch_time)) = cursor.expect("input external delay", |line| match line {
        Line::InputExternalDelay { edge, time } => Some((*edge, *time)),
        _ => None,
    })?;
    let pick_point = |line: &Line| match line {
        Line::Point(point) => Some(point.clone()),
        _ => None,
    };
    let mut points = vec![cursor.expect("first pin", pick_point)?];
    while let Some(Line::Point(_)) = cursor.peek() {
        points.push(cursor.expect("pin", pick_point)?);
    }
    let (arrival_line, arrival) = cursor.expect("data arrival time", |line| match line {
        Line::DataArrival(time) => Some(*time),
        _ => None,
    })?;
    cursor.pass("blank", Line::Blank)?;

    // Data required
    cursor.pass("capture clock edge", Line::ClockEdge)?;
    cursor.pass("clock network delay", Line::ClockNetworkDelay)?;
    cursor.pass("clock reconvergence pessimism", Line::ClockReconvergence)?;
    let (_, capture_time) = cursor.expect("output external delay", |line| match line {
        Line::OutputExternalDelay { time } => Some(*time),
        _ => None,
    })?;
    let pick_required = |line: &Line| match line {
        Line::DataRequired(time) => Some(*time),
        _ => None,
    };
    let (required_line, required) = cursor.expect("data required time", pick_required)?;

    // Slack
    cursor.pass("dashed", Line::Separator)?;
    let (repeat_line, required_again) = cursor.expect("data required time", pick_required)?;
    let (negated_line, negated) = cursor.expect("negated data arrival time", |line| match line {
        Line::DataArrival(time) => Some(*time),
        _ => None,
    })?;
    cursor.pass("dashed", Line::Separator)?;
    let (slack_line, (slack, met)) = cursor.expect("slack", |line| match line {
        Line::Slack { value, met } => Some((*value, *met)),
        _ => None,
    })?;

    // Endpoints of the path
    if !port_kind(&start_kind, "input port") {
        return Err(format!(
            "line {start_line}: the startpoint is a {start_kind}, not an input port"
        ));
    }
    if !port_kind(&end_kind, "output port") {
        return Err(format!(
            "line {end_line}: the endpoint is a {end_kind}, not an output port"
        ));
    }
    if path_type != "max" {
        return Err(format!(
            "line {type_line}: the Path Type is {path_type}, and only max paths are read"
        ));
    }
    let pins: Vec<PathPoint> = points.iter().map(|(_, point)| point.clone()).collect();
    link(&pins).map_err(|(index, message)| format!("line {}: {message}", points[index].0))?;
    let (first_line, first) = &points[0];
    let (last_line, last) = &points[points.len() - 1];
    if first.pin != startpoint {
        return Err(format!(
            "line {first_line}: the path starts at `{}`, not at the startpoint {startpoint}",
            first.pin
        ));
    }
    if last.pin != endpoint {
        return Err(format!(
            "line {last_line}: the path ends at `{}`, not at the endpoint {endpoint}",
            last.pin
        ));
    }
    if first.edge != launch_edge {
        return Err(format!(
            "line {first_line}: the edge differs from the input external delay at line {launch_line}"
        ));
    }

    // Sums
    let mut previous = launch_time;
    for (line, point) in &points {
        if !agree(point.time_ns, &[previous, point.delay_ns]) {
            return Err(format!(
                "line {line}: the time {:.6} is not the previous time {previous:.6} plus the delay {:.6}",
                point.time_ns, point.delay_ns
            ));
        }
        previous = point.time_ns;
    }
    if !agree(arrival, &[last.time_ns]) {
        return Err(format!(
            "line {arrival_line}: the data arrival time {arrival:.6} is not the time {:.6} of the last pin",
            last.time_ns
        ));
    }
    if !agree(required, &[capture_time]) {
        return Err(format!(
            "line {required_line}: the data required time {required:.6} is not the output external delay time {capture_time:.6}"
        ));
    }
    if !agree(required_again, &[required]) {
        return Err(format!(
            "line {repeat_line}: the repeated data required time {required_again:.6} differs from {required:.6}"
        ));
    }
    if !agree(negated, &[-arrival]) {
        return Err(format!(
            "line {negated_line}: the negated data arrival time {negated:.6} is not minus {arrival:.6}"
        ));
    }
    if !agree(slack, &[required, -arrival]) {
        return Err(format!(
            "line {slack_line}: the slack {slack:.6} is not the required time {required:.6} minus the arrival time {arrival:.6}"
        ));
    }
    if (met && slack < 0.0) || (!met && slack > 0.0) {
        let verdict = if met { "MET" } else { "VIOLATED" };
        return Err(format!("line {slack_line}: the slack {slack:.6} is marked {verdict}"));
    }

    Ok(PathReport {
        startpoint,
        endpoint,
        group,
        points: pins,
        arrival_ns: arrival,
        required_ns: required,
        slack_ns: slack,
    })
}

fn port_kind(kind: &str, port: &str) -> bool {
    kind == port
        || kind
            .strip_prefix(port)
            .is_some_and(|rest| rest.starts_with(" clocked by "))
}

/// Whether `total` is the sum of `terms` within the report's rounding and OpenSTA's own
/// precision
fn agree(total: f64, terms: &[f64]) -> bool {
    // We count in whole units of the last printed digit, because a tolerance of 2e-6 in binary
    // floating point would accept or refuse an exact two-unit difference by chance. OpenSTA
    // holds times in single precision, so we also allow two of its steps at the largest
    // value. Near a required time of 100 ns one step is 7.6e-6, and printed slacks lie up to
    // 1.05e-5 off the printed difference.
    let units = |value: f64| (value * 1e6).round() as i64;
    let largest = terms.iter().fold(total.abs(), |m, t| m.max(t.abs()));
    let precision = (2.0 * f64::from(f32::EPSILON) * largest * 1e6).ceil() as i64;
    let sum: i64 = terms.iter().map(|term| units(*term)).sum();
    (units(total) - sum).abs() <= 2 + precision
}

// Stages

fn link(points: &[PathPoint]) -> Result<Vec<Stage>, (usize, String)> {
    let Some(last) = points.len().checked_sub(1) else {
        return Err((0, "the path has no points".to_string()));
    };
    let start = &points[0];
    if start.port != Some(Port::Input) {
        return Err((0, format!("the path starts at `{}`, not at an input port", start.pin)));
    }
    if start.cap_pf.is_none() {
        return Err((0, format!("the input port `{}` has no Cap", start.pin)));
    }
    let end = &points[last];
    if last == 0 || end.port != Some(Port::Output) {
        return Err((last, format!("the path ends at `{}`, not at an output port", end.pin)));
    }
    if end.cap_pf.is_some() {
        return Err((last, format!("the output port `{}` carries Cap", end.pin)));
    }

    let mut stages = Vec::new();
    for (pair, chunk) in points[1..last].chunks(2).enumerate() {
        let index = 1 + 2 * pair;
        let input = &chunk[0];
        let (instance, input_pin, cell) = instance_pin(input).map_err(|message| (index, message))?;
        if input.cap_pf.is_some() {
            return Err((index, format!("the input pin `{}` carries Cap", input.pin)));
        }
        let Some(output) = chunk.get(1) else {
            return Err((
                index,
                format!("the input pin `{}` has no output pin after it", input.pin),
            ));
        };
        let (output_instance, output_pin, output_cell) =
            instance_pin(output).map_err(|message| (index + 1, message))?;
        if output_instance != instance || output_cell != cell {
            return Err((
                index + 1,
                format!(
                    "`{}` ({output_cell}) follows the input pin `{}` ({cell}) but is not on the same instance and cell",
                    output.pin, input.pin
                ),
            ));
        }
        let Some(load_pf) = output.cap_pf else {
            return Err((index + 1, format!("the output pin `{}` has no Cap", output.pin)));
        };
        stages.push(Stage {
            instance: instance.to_string(),
            cell: cell.to_string(),
            input: input_pin.to_string(),
            input_edge: input.edge,
            output: output_pin.to_string(),
            output_edge: output.edge,
            delay_ns: output.time_ns - input.time_ns,
            slew_ns: output.slew_ns,
            load_pf,
        });
    }
    Ok(stages)
}

fn instance_pin(point: &PathPoint) -> Result<(&str, &str, &str), String> {
    if point.port.is_some() {
        return Err(format!("the port `{}` lies inside the path", point.pin));
    }
    let Some(cell) = point.cell.as_deref() else {
        return Err(format!("the instance pin `{}` has no cell", point.pin));
    };
    let Some((instance, pin)) = point.pin.rsplit_once('/') else {
        return Err(format!("the instance pin `{}` has no '/'", point.pin));
    };
    Ok((instance, pin, cell))
}

/// The three paths of the committed ripple-adder report at tt_025C_1v80
#[cfg(test)]
pub(crate) fn ripple_adder_reports() -> Vec<PathReport> {
    let text = std::fs::read_to_string("tests/cases/paths/ripple_adder_tt_025C_1v80.rpt").unwrap();
    let (_, body) = text.split_once('\n').unwrap();
    parse(body).unwrap()
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    /// A real report without its first line, the generator note
    fn case(name: &str) -> String {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/paths")
            .join(name);
        let text = std::fs::read_to_string(&path).unwrap();
        text.split_once('\n').unwrap().1.to_string()
    }

    fn ripple_adder() -> String {
        case("ripple_adder_tt_025C_1v80.rpt")
    }

    fn line_of(text: &str, part: &str) -> usize {
        text.lines().position(|line| line.contains(part)).unwrap() + 1
    }

    fn edited(text: &str, from: &str, to: &str) -> String {
        assert!(text.contains(from), "{from}");
        text.replacen(from, to, 1)
    }

    fn error(text: &str) -> String {
        parse(text).unwrap_err()
    }

    #[test]
    fn reads_the_comparator_report() {
        let paths = parse(&case("comparator_tt_025C_1v80.rpt")).unwrap();
        assert_eq!(paths.len(), 3);
        let path = &paths[0];
        assert_eq!((path.startpoint.as_str(), path.endpoint.as_str()), ("a[3]", "eq"));
        assert_eq!(path.group, "vclk");
        assert_eq!(path.arrival_ns, 0.885547);
        assert_eq!(path.required_ns, 100.0);
        assert_eq!(path.points[0].cap_pf, Some(0.002423));
        let stages = path.stages().unwrap();
        assert_eq!(stages.len(), 8);
        let first = &stages[0];
        assert_eq!(
            (first.instance.as_str(), first.cell.as_str()),
            ("_44_", "sky130_fd_sc_hd__inv_1")
        );
        assert_eq!((first.input.as_str(), first.input_edge), ("A", Edge::Rise));
        assert_eq!((first.output.as_str(), first.output_edge), ("Y", Edge::Fall));
        assert!((first.delay_ns - 0.057607).abs() < 1e-9);
        assert_eq!((first.slew_ns, first.load_pf), (0.040152, 0.004845));
    }

    #[test]
    fn reads_the_ripple_adder_report() {
        let paths = parse(&ripple_adder()).unwrap();
        assert_eq!(paths.len(), 3);
        let path = &paths[0];
        assert_eq!(
            (path.startpoint.as_str(), path.endpoint.as_str()),
            ("subtract", "overflow")
        );
        assert_eq!(path.points.last().unwrap().port, Some(Port::Output));
        assert_eq!(path.slack_ns, 95.879364);
        let stages = path.stages().unwrap();
        assert_eq!(stages.len(), 15);
        let adder = stages.iter().find(|stage| stage.instance == "bit_[0].adder").unwrap();
        assert_eq!(adder.cell, "sky130_fd_sc_hd__fa_1");
        assert_eq!((adder.input.as_str(), adder.input_edge), ("B", Edge::Fall));
        assert_eq!((adder.output.as_str(), adder.output_edge), ("COUT", Edge::Fall));
        assert!((adder.delay_ns - 0.435473).abs() < 1e-9);
    }

    #[test]
    fn refuses_unreadable_lines() {
        let text = ripple_adder();
        let adder = line_of(&text, "0.435473");
        let cases = [
            ("0.435473", "fast", adder),
            ("0.435473", "inf", adder),
            ("0.435473", &format!("1{}", "0".repeat(400)), adder),
            // two digits, as OpenSTA prints without -digits, and seven
            ("0.435473", "0.44", adder),
            ("0.435473", "0.4354730", adder),
            (
                "pessimism\n",
                "pessimism\n   library setup time\n",
                line_of(&text, "pessimism") + 1,
            ),
        ];
        for (from, to, line) in cases {
            let message = error(&edited(&text, from, to));
            assert!(message.starts_with(&format!("line {line}: cannot read")), "{message}");
        }
        let misplaced = edited(
            &text,
            "_62_/A (sky130_fd_sc_hd__inv_1)\n",
            "_62_/A (sky130_fd_sc_hd__inv_1)\nPath Type: max\n",
        );
        assert!(error(&misplaced).contains("expected the data arrival time line"));
    }

    #[test]
    fn refuses_a_report_cut_short() {
        let text = ripple_adder();
        let lines: Vec<&str> = text.lines().collect();
        for count in 1..lines.len() {
            let kept = lines[..count].join("\n");
            let complete = kept.trim_end().ends_with("slack (MET)");
            assert_eq!(parse(&kept).is_ok(), complete, "{count} lines");
            let half = lines[count].len() / 2;
            if half > 0 {
                assert!(
                    parse(&format!("{kept}\n{}", &lines[count][..half])).is_err(),
                    "{count} lines and a half"
                );
            }
        }
    }

    #[test]
    fn refuses_a_report_without_paths() {
        assert_eq!(error(""), "the report holds no path");
        assert_eq!(error("\n\n"), "the report holds no path");
        assert!(error("No paths found.\n").contains("no paths"));
    }

    #[test]
    fn refuses_broken_sums() {
        let text = ripple_adder();
        let adder = line_of(&text, "0.828109 v bit_[0].adder/COUT");
        let message = error(&edited(
            &text,
            "0.828109 v bit_[0].adder/COUT",
            "0.828209 v bit_[0].adder/COUT",
        ));
        assert!(message.starts_with(&format!("line {adder}: the time")), "{message}");
        // two printed units and two single-precision steps at 100 ns, 26 units in all
        let slack = line_of(&text, "slack (MET)");
        assert!(parse(&edited(&text, "95.879364   slack", "95.879390   slack")).is_ok());
        let message = error(&edited(&text, "95.879364   slack", "95.879391   slack"));
        assert!(message.starts_with(&format!("line {slack}: the slack")), "{message}");
        assert!(parse(&edited(&text, "95.879364   slack", "95.879338   slack")).is_ok());
        let message = error(&edited(&text, "95.879364   slack", "95.879337   slack"));
        assert!(message.starts_with(&format!("line {slack}: the slack")), "{message}");
    }

    #[test]
    fn refuses_a_broken_pin_order() {
        let text = ripple_adder();
        let message = error(&edited(
            &text,
            "               0.131603    0.000000    4.120636 ^ overflow (out)\n",
            "",
        ));
        assert!(message.ends_with("not at an output port"), "{message}");
        let message = error(&edited(&text, "^ _62_/A", "^ _61_/A"));
        assert!(message.contains("not on the same instance and cell"), "{message}");
        let message = error(&edited(
            &text,
            "0.053781    0.000000    0.148747 ^ _62_/A",
            "0.001000    0.053781    0.000000    0.148747 ^ _62_/A",
        ));
        assert!(message.contains("carries Cap"), "{message}");
    }
}
