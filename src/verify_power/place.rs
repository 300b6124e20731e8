/// Interval of an index and its geometric centre
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Centre {
    pub interval: usize,
    pub value: f64,
}

// Names of the three intervals
pub const PLACES: [&str; 3] = ["first", "middle", "last"];

/// The geometric centres of the first, a middle and the last interval of an index. An
/// index needs two entries at least, all positive and strictly increasing.
pub fn centres(index: &[f64]) -> Result<[Centre; 3], String> {
    if index.len() < 2 {
        return Err(format!("an index of {} entries has no interval", index.len()));
    }
    if let Some(value) = index.iter().find(|v| !(v.is_finite() && **v > 0.0)) {
        return Err(format!("index entry {value} is not a positive number"));
    }
    if index.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err("the index is not strictly increasing".to_string());
    }
    let intervals = index.len() - 1;
    let centre = |interval: usize| Centre {
        interval,
        value: (index[interval] * index[interval + 1]).sqrt(),
    };
    Ok([centre(0), centre(intervals / 2), centre(intervals - 1)])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn centres_of_the_first_middle_and_last_intervals() {
        let index = [0.01, 0.04, 0.09, 0.16, 0.25];
        let [first, middle, last] = centres(&index).unwrap();
        assert_eq!(first.interval, 0);
        assert!((first.value - 0.02).abs() < 1e-12);
        assert_eq!(middle.interval, 2);
        assert!((middle.value - 0.12).abs() < 1e-12);
        assert_eq!(last.interval, 3);
        assert!((last.value - 0.2).abs() < 1e-12);
    }

    #[test]
    fn two_entries_give_one_interval_three_times() {
        let [first, middle, last] = centres(&[1.0, 4.0]).unwrap();
        assert_eq!((first.interval, middle.interval, last.interval), (0, 0, 0));
        assert!((last.value - 2.0).abs() < 1e-12);
    }

    #[test]
    fn an_index_without_an_interval_or_out_of_order_fails() {
        assert!(centres(&[0.5]).is_err());
        assert!(centres(&[]).is_err());
        assert!(centres(&[0.1, 0.1]).is_err());
        assert!(centres(&[0.2, 0.1]).is_err());
        assert!(centres(&[0.0, 0.1]).is_err());
        assert!(centres(&[0.1, f64::NAN]).is_err());
    }
}
