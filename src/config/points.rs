use super::{PointEntry, parse_error};
use crate::error::Result;
use crate::model::Point;
use std::collections::BTreeSet;
use std::path::Path;

pub(super) fn check_points(path: &Path, entries: Vec<PointEntry>) -> Result<Vec<Point>> {
    if entries.is_empty() {
        return Err(parse_error(path, "no points".to_string()));
    }

    let mut names = BTreeSet::new();
    let mut points = Vec::new();
    for entry in entries {
        // Name and process
        if entry.name.is_empty() || entry.process.is_empty() {
            return Err(parse_error(path, "a point has an empty name or process".to_string()));
        }
        if !names.insert(entry.name.clone()) {
            return Err(parse_error(path, format!("point {} is listed twice", entry.name)));
        }

        // Positive supply
        if !(entry.vdd.is_finite() && entry.vdd > 0.0) {
            return Err(parse_error(
                path,
                format!("point {}: vdd {} is not a positive voltage", entry.name, entry.vdd),
            ));
        }
        // Below absolute zero or far above any model card
        if !(entry.temp.is_finite() && entry.temp > -273.15 && entry.temp <= 200.0) {
            return Err(parse_error(
                path,
                format!("point {}: temp {} C is out of range", entry.name, entry.temp),
            ));
        }

        // Fields against the name
        if let Some(named) = NamedPoint::parse(&entry.name) {
            let differs = |field: &str, ours: String, theirs: String| {
                parse_error(
                    path,
                    format!(
                        "point {}: {field} {ours} differs from its name, which gives {theirs}",
                        entry.name
                    ),
                )
            };
            if entry.process != named.process {
                return Err(differs(
                    "process",
                    format!("\"{}\"", entry.process),
                    format!("\"{}\"", named.process),
                ));
            }
            if entry.temp != named.temp {
                return Err(differs(
                    "temp",
                    format!("{} C", entry.temp),
                    format!("{} C", named.temp),
                ));
            }
            if entry.vdd != named.vdd {
                return Err(differs(
                    "vdd",
                    format!("{} V", entry.vdd),
                    format!("{:.2} V", named.vdd),
                ));
            }
        }

        points.push(Point {
            name: entry.name,
            process: entry.process,
            vdd: entry.vdd,
            temp: entry.temp,
        });
    }
    Ok(points)
}

/// Point name in the kit's pattern, such as tt_n40C_1v80. The temperature has three
/// digits, or n and two or three.
#[derive(Debug, PartialEq)]
struct NamedPoint<'a> {
    process: &'a str,
    temp: f64,
    vdd: f64,
}

impl<'a> NamedPoint<'a> {
    /// None for a name outside the pattern, which a study point may have
    fn parse(name: &'a str) -> Option<NamedPoint<'a>> {
        // Process letters
        let digits = |text: &str| !text.is_empty() && text.bytes().all(|b| b.is_ascii_digit());
        let mut parts = name.split('_');
        let (process, temp, supply) = (parts.next()?, parts.next()?, parts.next()?);
        if parts.next().is_some() || process.is_empty() || !process.bytes().all(|b| b.is_ascii_lowercase()) {
            return None;
        }

        // Temperature field
        let temp = temp.strip_suffix('C')?;
        let (sign, degrees, widths) = match temp.strip_prefix('n') {
            Some(degrees) => (-1.0, degrees, 2..=3),
            None => (1.0, temp, 3..=3),
        };
        if !widths.contains(&degrees.len()) || !digits(degrees) {
            return None;
        }

        // Supply field
        let (volts, hundredths) = supply.split_once('v')?;
        if !digits(volts) || hundredths.len() != 2 || !digits(hundredths) {
            return None;
        }
        let hundredths: u32 = format!("{volts}{hundredths}").parse().ok()?;

        // Dividing the whole hundredths rounds once, as reading the decimal text of vdd
        // does, so an exact comparison holds for a vdd written with two decimals.
        Some(NamedPoint {
            process,
            temp: sign * degrees.parse::<f64>().ok()?,
            vdd: f64::from(hundredths) / 100.0,
        })
    }
}

/// A point named in the kit's pattern, for a study at whole degrees and a supply of whole
/// hundredths of a volt. Other values have no such name.
pub fn kit_point(process: &str, vdd: f64, temp: f64) -> Option<Point> {
    let hundredths = (vdd * 100.0).round();
    if temp.fract() != 0.0 || !(temp > -1000.0 && temp < 1000.0) || (hundredths / 100.0 - vdd).abs() > 1e-9 {
        return None;
    }
    if !(hundredths > 0.0 && hundredths < 10_000.0) {
        return None;
    }
    let degrees = if temp < 0.0 {
        format!("n{:02}", -temp)
    } else {
        format!("{temp:03}")
    };
    let hundredths = hundredths as u32;
    let name = format!("{process}_{degrees}C_{}v{:02}", hundredths / 100, hundredths % 100);
    NamedPoint::parse(&name)?;
    Some(Point {
        name,
        process: process.to_string(),
        vdd,
        temp,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn study_points_take_names_that_read_back_as_their_fields() {
        for (vdd, temp, name) in [
            (0.9, -40.0, "tt_n40C_0v90"),
            (1.2, 25.0, "tt_025C_1v20"),
            (1.8, 125.0, "tt_125C_1v80"),
            (1.05, 0.0, "tt_000C_1v05"),
        ] {
            let point = kit_point("tt", vdd, temp).unwrap();
            assert_eq!(point.name, name);
            let named = NamedPoint::parse(&point.name).unwrap();
            assert_eq!((named.process, named.vdd, named.temp), ("tt", vdd, temp));
        }

        // no name for a fraction of a degree or of a hundredth
        assert_eq!(kit_point("tt", 1.2, 25.5), None);
        assert_eq!(kit_point("tt", 1.205, 25.0), None);
        assert_eq!(kit_point("tt", f64::NAN, 25.0), None);
        assert_eq!(kit_point("TT", 1.2, 25.0), None);
    }

    #[test]
    fn names_in_the_kit_pattern_are_read() {
        let read = |name| NamedPoint::parse(name).map(|named| (named.process, named.temp, named.vdd));
        assert_eq!(read("tt_n40C_1v80"), Some(("tt", -40.0, 1.8)));
        assert_eq!(read("tt_025C_1v80"), Some(("tt", 25.0, 1.8)));
        assert_eq!(read("tt_125C_1v20"), Some(("tt", 125.0, 1.2)));
        assert_eq!(read("ss_n40C_1v28"), Some(("ss", -40.0, 1.28)));
        assert_eq!(read("ff_100C_1v95"), Some(("ff", 100.0, 1.95)));
        assert_eq!(read("tt_n100C_1v80"), Some(("tt", -100.0, 1.8)));
        assert_eq!(read("tt_000C_0v90"), Some(("tt", 0.0, 0.9)));
        for free in [
            "study",
            "tt_25C_1v80",
            "tt_0250C_1v80",
            "tt_n4C_1v80",
            "tt_n0400C_1v80",
            "tt_-40C_1v80",
            "tt_025c_1v80",
            "tt_025C_1v8",
            "tt_025C_1.80",
            "tt_025C_v80",
            "TT_025C_1v80",
            "_025C_1v80",
            "tt_025C_1v80_hot",
        ] {
            assert_eq!(NamedPoint::parse(free), None, "{free}");
        }
    }
}
