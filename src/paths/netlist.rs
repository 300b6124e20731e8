use std::collections::BTreeMap;

/// One net of the linked design
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Net {
    /// instance and pin of every cell pin on the net
    pub pins: Vec<(String, String)>,
    pub ports: Vec<String>,
}

/// The instances and nets that OpenSTA linked, as `print_netlist` printed them
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Linked {
    /// cell of each instance
    pub cells: BTreeMap<String, String>,
    pub nets: BTreeMap<String, Net>,
    /// direction of each port, true for an output
    pub outputs: BTreeMap<String, bool>,
    /// net of each instance pin and port
    net_of: BTreeMap<String, String>,
}

impl Linked {
    /// Reads the `UXTC_INSTANCE`, `UXTC_PORT` and `UXTC_NET` lines. Any other line, a pin of
    /// an unknown instance or port, or a pin or port on two nets fails.
    pub fn parse(output: &str) -> Result<Linked, String> {
        let mut linked = Linked::default();
        let mut members = Vec::new();
        for line in output.lines().map(str::trim).filter(|l| !l.is_empty()) {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words[..] {
                ["UXTC_INSTANCE", instance, cell] => {
                    if linked.cells.insert(instance.to_string(), cell.to_string()).is_some() {
                        return Err(format!("instance {instance} is listed twice"));
                    }
                }
                ["UXTC_PORT", port, direction] => {
                    let output = match direction {
                        "input" => false,
                        "output" => true,
                        _ => return Err(format!("port {port} has direction {direction}")),
                    };
                    if linked.outputs.insert(port.to_string(), output).is_some() {
                        return Err(format!("port {port} is listed twice"));
                    }
                }
                ["UXTC_NET", net, ref rest @ ..] => {
                    if linked.nets.insert(net.to_string(), Net::default()).is_some() {
                        return Err(format!("net {net} is listed twice"));
                    }
                    for member in rest {
                        members.push((net.to_string(), member.to_string(), line.to_string()));
                    }
                }
                _ => return Err(format!("unexpected line from OpenSTA: {line}")),
            }
        }
        if linked.cells.is_empty() {
            return Err("OpenSTA listed no instance".to_string());
        }

        // members of each net
        for (net, member, line) in members {
            let name = if let Some(pin) = member.strip_prefix("pin=") {
                let (instance, pin_name) = pin
                    .rsplit_once('/')
                    .ok_or_else(|| format!("pin {pin} names no instance in: {line}"))?;
                if !linked.cells.contains_key(instance) {
                    return Err(format!("pin {pin} belongs to no listed instance"));
                }
                linked
                    .nets
                    .get_mut(&net)
                    .expect("net inserted")
                    .pins
                    .push((instance.to_string(), pin_name.to_string()));
                pin.to_string()
            } else if let Some(port) = member.strip_prefix("port=") {
                if !linked.outputs.contains_key(port) {
                    return Err(format!("port {port} was not listed"));
                }
                linked
                    .nets
                    .get_mut(&net)
                    .expect("net inserted")
                    .ports
                    .push(port.to_string());
                port.to_string()
            } else {
                return Err(format!("garbled net member {member} in: {line}"));
            };
            if linked.net_of.insert(name.clone(), net.clone()).is_some() {
                return Err(format!("{name} stands on two nets"));
            }
        }
        Ok(linked)
    }

    /// Net of an instance pin such as `_44_/Y`, or of a port
    pub fn net_of(&self, pin_or_port: &str) -> Option<&str> {
        self.net_of.get(pin_or_port).map(String::as_str)
    }

    pub fn net(&self, name: &str) -> Option<&Net> {
        self.nets.get(name)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LISTED: &str = "UXTC_INSTANCE _44_ sky130_fd_sc_hd__inv_1\n\
        UXTC_INSTANCE _63_ sky130_fd_sc_hd__o2bb2ai_1\n\
        UXTC_INSTANCE bit_[0].adder sky130_fd_sc_hd__fa_1\n\
        UXTC_PORT a[3] input\n\
        UXTC_NET a[3] pin=_44_/A port=a[3]\n\
        UXTC_NET _04_ pin=_63_/B1 pin=bit_[0].adder/CIN pin=_44_/Y\n\
        UXTC_NET chain[39]\n";

    #[test]
    fn instances_and_nets_are_read_with_their_members() {
        let linked = Linked::parse(LISTED).unwrap();
        assert_eq!(linked.cells["bit_[0].adder"], "sky130_fd_sc_hd__fa_1");
        assert_eq!(linked.net_of("_44_/Y"), Some("_04_"));
        assert_eq!(linked.net_of("bit_[0].adder/CIN"), Some("_04_"));
        assert_eq!(linked.net_of("a[3]"), Some("a[3]"));
        assert_eq!(linked.net("_04_").unwrap().pins.len(), 3);
        assert_eq!(linked.net("a[3]").unwrap().ports, ["a[3]"]);
        assert!(linked.net("chain[39]").unwrap().pins.is_empty());
        assert_eq!(linked.net_of("_63_/A1_N"), None);
    }

    #[test]
    fn a_garbled_or_contradictory_listing_fails() {
        for (broken, why) in [
            (format!("{LISTED}Warning: unknown cell\n"), "unexpected line"),
            (format!("{LISTED}UXTC_NET x pin=_99_/A\n"), "no listed instance"),
            (format!("{LISTED}UXTC_NET x pin=_44_/A\n"), "two nets"),
            (format!("{LISTED}UXTC_NET x wire=_44_\n"), "garbled net member"),
            (format!("{LISTED}UXTC_NET x pin=noinstance\n"), "names no instance"),
            (format!("{LISTED}UXTC_NET x port=b\n"), "not listed"),
            (format!("{LISTED}UXTC_PORT b inout\n"), "direction inout"),
            (format!("{LISTED}UXTC_PORT a[3] output\n"), "listed twice"),
            (
                format!("{LISTED}UXTC_INSTANCE _44_ sky130_fd_sc_hd__inv_1\n"),
                "listed twice",
            ),
            (format!("{LISTED}UXTC_NET _04_\n"), "listed twice"),
            ("UXTC_NET a\n".to_string(), "no instance"),
            (String::new(), "no instance"),
        ] {
            let error = Linked::parse(&broken).unwrap_err();
            assert!(error.contains(why), "{error}");
        }
    }
}
