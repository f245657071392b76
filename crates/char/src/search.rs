//! Search for the edge between failing and passing trials (setup, hold, pulse width).

use crate::CharError;

/// The range of the coarse scan, ns. Either end may be negative.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub low: f64,
    pub high: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Settings {
    /// Trials spread evenly over the window, both ends included (at least 2).
    pub coarse_points: usize,
    /// Widest gap, ns, left between the last fail and the pass returned.
    pub resolution: f64,
    /// How many times the window may be extended by its own width.
    pub widenings: usize,
}

/// The least passing value found, within `settings.resolution` of the edge
/// and on its pass side. Passing must be monotone in the value: fail below
/// the edge, pass at and above it.
///
/// The window is scanned at `coarse_points` values in rising order. When
/// every point passes (or every point fails) the window is extended
/// downwards (or upwards) by its own width, at most `widenings` times, and
/// only the new points are tried, nearest the old window first. The last
/// fail and the first pass are then closed in by bisection. A `neighbour`
/// (the edge found at the adjacent table point) that lies between them is
/// tried first, then steps of 1, 2, 4 and so on resolutions away from it
/// towards the other side, before plain halving.
///
/// A trial that contradicts an earlier one fails the search as not
/// monotone, and a trial error ends it at once. The search makes at most
/// [`most_trials`] trials.
pub fn edge(
    place: &str,
    window: Window,
    neighbour: Option<f64>,
    settings: &Settings,
    trial: &mut dyn FnMut(f64) -> Result<bool, CharError>,
) -> Result<f64, CharError> {
    check(place, &window, settings)?;
    let mut known = Known {
        place,
        trial,
        fail: None,
        pass: None,
    };
    let n = settings.coarse_points as i64;
    let step = (window.high - window.low) / (n - 1) as f64;
    let point = |i: i64| window.low + i as f64 * step;

    // coarse scan
    for i in 0..n {
        known.at(point(i))?;
    }

    // widening
    let (mut first, mut last) = (0, n - 1);
    for _ in 0..settings.widenings {
        match (known.fail, known.pass) {
            (None, Some(_)) => {
                for i in (first - (n - 1)..first).rev() {
                    known.at(point(i))?;
                }
                first -= n - 1;
            }
            (Some(_), None) => {
                for i in last + 1..=last + (n - 1) {
                    known.at(point(i))?;
                }
                last += n - 1;
            }
            _ => break,
        }
    }
    let tried = format!(
        "from {} to {} ns after {} widenings",
        ns(point(first)),
        ns(point(last)),
        settings.widenings
    );
    let (fail, pass) = match (known.fail, known.pass) {
        (Some(fail), Some(pass)) => (fail, pass),
        (None, _) => return Err(out_of_reach(place, format!("every trial passed {tried}, so the edge is lower"))),
        (_, None) => return Err(out_of_reach(place, format!("every trial failed {tried}, so the edge is higher"))),
    };

    // start from the neighbour
    if let Some(start) = neighbour.filter(|&x| x > fail && x < pass) {
        let passed = known.at(start)?;
        let mut reach = settings.resolution;
        while let (Some(fail), Some(pass)) = (known.fail, known.pass) {
            let probe = if passed { start - reach } else { start + reach };
            if narrow(fail, pass, settings.resolution) || probe <= fail || probe >= pass {
                break;
            }
            if known.at(probe)? != passed {
                break;
            }
            reach *= 2.0;
        }
    }

    // bisection
    while let (Some(fail), Some(pass)) = (known.fail, known.pass) {
        if narrow(fail, pass, settings.resolution) {
            return Ok(pass);
        }
        known.at(0.5 * (fail + pass))?;
    }
    unreachable!("a fail and a pass are known once the bracket is found")
}

/// The bound on trials in one search:
/// `coarse_points + widenings * (coarse_points - 1) + 2 * depth`, where
/// depth is the number of halvings that bring one coarse step within the
/// resolution. Plain bisection takes at most depth trials of the last term,
/// and a start from a neighbour at most twice that.
pub fn most_trials(window: &Window, settings: &Settings) -> usize {
    let n = settings.coarse_points.max(2);
    let step = (window.high - window.low) / (n - 1) as f64;
    n + settings.widenings * (n - 1) + 2 * depth(step, settings.resolution)
}

fn depth(step: f64, resolution: f64) -> usize {
    let mut width = step;
    let mut halvings = 0;
    while !narrow(0.0, width, resolution) && halvings < 1100 {
        width /= 2.0;
        halvings += 1;
    }
    halvings
}

// A relative slack keeps rounding in the midpoints from costing an extra
// halving when the step is an exact power of two of the resolution.
fn narrow(fail: f64, pass: f64, resolution: f64) -> bool {
    pass - fail <= resolution * (1.0 + 1e-9)
}

fn check(place: &str, window: &Window, settings: &Settings) -> Result<(), CharError> {
    let why = if !(window.low.is_finite() && window.high.is_finite() && window.low < window.high) {
        format!("the search window {} to {} ns is empty or not finite", window.low, window.high)
    } else if settings.coarse_points < 2 {
        format!("a coarse scan needs at least 2 points, not {}", settings.coarse_points)
    } else if !(settings.resolution.is_finite() && settings.resolution > 0.0) {
        format!("the search resolution must be a positive number of ns, not {}", settings.resolution)
    } else {
        return Ok(());
    };
    Err(out_of_reach(place, why))
}

fn out_of_reach(place: &str, line: String) -> CharError {
    CharError::Measurement {
        place: place.to_string(),
        line,
    }
}

fn ns(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

struct Known<'a> {
    place: &'a str,
    trial: &'a mut dyn FnMut(f64) -> Result<bool, CharError>,
    /// Highest value that failed.
    fail: Option<f64>,
    /// Lowest value that passed.
    pass: Option<f64>,
}

impl Known<'_> {
    fn at(&mut self, value: f64) -> Result<bool, CharError> {
        let passed = match (self.trial)(value) {
            Ok(passed) => passed,
            Err(e) if e.to_string().contains(self.place) => return Err(e),
            Err(e) => {
                return Err(out_of_reach(self.place, format!("trial at {} ns: {e}", ns(value))));
            }
        };
        if passed {
            if let Some(fail) = self.fail.filter(|&f| f >= value) {
                return Err(out_of_reach(
                    self.place,
                    format!("not monotone: passed at {} ns below a fail at {} ns", ns(value), ns(fail)),
                ));
            }
            self.pass = Some(self.pass.map_or(value, |p| p.min(value)));
        } else {
            if let Some(pass) = self.pass.filter(|&p| p <= value) {
                return Err(out_of_reach(
                    self.place,
                    format!("not monotone: failed at {} ns above a pass at {} ns", ns(value), ns(pass)),
                ));
            }
            self.fail = Some(self.fail.map_or(value, |f| f.max(value)));
        }
        Ok(passed)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const PLACE: &str = "cell alrow__dfxtp_1 corner ss_n40C_0v50 setup of D rising";

    fn settings(coarse_points: usize, resolution: f64, widenings: usize) -> Settings {
        Settings {
            coarse_points,
            resolution,
            widenings,
        }
    }

    /// Runs a search over a pass rule and returns the result with every value tried.
    fn search(
        window: (f64, f64),
        neighbour: Option<f64>,
        settings: &Settings,
        mut rule: impl FnMut(f64) -> Result<bool, CharError>,
    ) -> (Result<f64, CharError>, Vec<f64>) {
        let mut tried = Vec::new();
        let mut trial = |t: f64| {
            tried.push(t);
            rule(t)
        };
        let result = edge(
            PLACE,
            Window {
                low: window.0,
                high: window.1,
            },
            neighbour,
            settings,
            &mut trial,
        );
        (result, tried)
    }

    fn at_edge(edge: f64) -> impl FnMut(f64) -> Result<bool, CharError> {
        move |t| Ok(t >= edge)
    }

    fn assert_found(result: Result<f64, CharError>, edge: f64, resolution: f64) {
        let found = result.unwrap();
        assert!(found >= edge && found - edge <= resolution, "{found} for an edge at {edge}");
    }

    fn message(result: Result<f64, CharError>) -> String {
        let text = result.unwrap_err().to_string();
        assert!(text.starts_with(PLACE), "{text}");
        text
    }

    #[test]
    fn finds_an_edge_beside_a_coarse_point() {
        let s = settings(5, 0.01, 0);
        for edge in [1.3, 1.0 - 1e-6, 1.0 + 1e-6, 3.999] {
            assert_found(search((0.0, 4.0), None, &s, at_edge(edge)).0, edge, s.resolution);
        }
    }

    #[test]
    fn finds_a_negative_edge() {
        let s = settings(7, 0.005, 0);
        assert_found(search((-8.0, -2.0), None, &s, at_edge(-5.37)).0, -5.37, s.resolution);
    }

    #[test]
    fn an_edge_on_a_coarse_point_is_that_point() {
        let s = settings(5, 0.01, 0);
        assert_eq!(search((0.0, 4.0), None, &s, at_edge(2.0)).0.unwrap(), 2.0);
    }

    #[test]
    fn the_first_coarse_pass_is_the_least() {
        let s = settings(5, 0.01, 0);
        let (result, tried) = search((0.0, 4.0), None, &s, at_edge(0.5));
        assert_found(result, 0.5, s.resolution);
        assert!(tried[5..].iter().all(|&t| t > 0.0 && t < 1.0), "{tried:?}");
    }

    #[test]
    fn widens_to_an_edge_below_or_above() {
        let s = settings(5, 0.01, 2);
        for edge in [-3.2, -7.9, 0.0, 9.5, 11.99] {
            assert_found(search((0.0, 4.0), None, &s, at_edge(edge)).0, edge, s.resolution);
        }
    }

    #[test]
    fn an_edge_past_the_last_widening_fails() {
        let s = settings(5, 0.01, 2);
        let text = message(search((0.0, 4.0), None, &s, at_edge(-8.0)).0);
        assert!(text.contains("every trial passed from -8 to 4 ns after 2 widenings"), "{text}");
        let text = message(search((0.0, 4.0), None, &s, at_edge(12.001)).0);
        assert!(text.contains("every trial failed from 0 to 12 ns after 2 widenings"), "{text}");
        let text = message(search((0.0, 4.0), None, &settings(5, 0.01, 0), at_edge(-0.5)).0);
        assert!(text.contains("every trial passed from 0 to 4 ns after 0 widenings"), "{text}");
    }

    #[test]
    fn non_monotone_coarse_scan_fails() {
        let s = settings(9, 0.01, 0);
        let rule = |t: f64| Ok(t >= 1.0 && !(2.5..3.5).contains(&t));
        let text = message(search((0.0, 4.0), None, &s, rule).0);
        assert!(text.contains("failed at 2.5 ns above a pass at 1 ns"), "{text}");
    }

    #[test]
    fn non_monotone_widening_fails() {
        let s = settings(5, 0.01, 1);
        let rule = |t: f64| Ok(t <= -3.5 || t >= -1.5);
        let text = message(search((0.0, 4.0), None, &s, rule).0);
        assert!(text.contains("passed at -4 ns below a fail at -2 ns"), "{text}");
    }

    // Every bisection trial lies strictly between the highest fail and the
    // lowest pass, so it never contradicts them, and a pass island narrower
    // than one coarse step is returned as if it were the edge.
    #[test]
    fn a_pass_island_inside_one_step_is_not_seen() {
        let s = settings(5, 0.01, 0);
        let rule = |t: f64| Ok((1.4..1.6).contains(&t) || t >= 1.8);
        let found = search((0.0, 4.0), None, &s, rule).0.unwrap();
        assert!((1.4..1.41).contains(&found), "{found}");
    }

    #[test]
    fn a_trial_error_ends_the_search() {
        let s = settings(5, 0.01, 0);
        let garbled = |t: f64| {
            if t == 2.0 {
                Err(CharError::Measurement {
                    place: "bench".into(),
                    line: "setup 2 x".into(),
                })
            } else {
                Ok(t >= 1.3)
            }
        };
        let (result, tried) = search((0.0, 4.0), None, &s, garbled);
        let text = message(result);
        assert!(text.contains("trial at 2 ns") && text.contains("setup 2 x"), "{text}");
        assert_eq!(tried, vec![0.0, 1.0, 2.0]);

        let failed = |t: f64| {
            if t > 1.0 && t < 2.0 {
                Err(CharError::Run {
                    place: PLACE.into(),
                    why: "timestep too small".into(),
                })
            } else {
                Ok(t >= 1.3)
            }
        };
        let (result, tried) = search((0.0, 4.0), None, &s, failed);
        assert!(matches!(result, Err(CharError::Run { .. })));
        assert_eq!(tried.len(), 6);
    }

    #[test]
    fn a_close_neighbour_saves_trials() {
        let s = settings(5, 0.01, 0);
        let (_, plain) = search((0.0, 4.0), None, &s, at_edge(1.3));
        for neighbour in [1.305, 1.296, 1.33, 1.27] {
            let (result, tried) = search((0.0, 4.0), Some(neighbour), &s, at_edge(1.3));
            assert_found(result, 1.3, s.resolution);
            assert_eq!(tried[5], neighbour);
            assert!(tried.len() < plain.len(), "{neighbour}: {} against {}", tried.len(), plain.len());
        }
        assert_eq!(plain.len(), 5 + 7);
        assert_eq!(search((0.0, 4.0), Some(1.305), &s, at_edge(1.3)).1.len(), 5 + 2);
    }

    #[test]
    fn a_neighbour_outside_the_bracket_is_ignored() {
        let s = settings(5, 0.01, 0);
        let (expected, plain) = search((0.0, 4.0), None, &s, at_edge(1.3));
        for neighbour in [0.5, 1.0, 2.0, 3.9, -7.0, f64::NAN, f64::INFINITY] {
            let (result, tried) = search((0.0, 4.0), Some(neighbour), &s, at_edge(1.3));
            assert_eq!(result.unwrap(), *expected.as_ref().unwrap());
            assert_eq!(tried, plain);
        }
    }

    #[test]
    fn trials_stay_within_the_bound() {
        let s = settings(5, 0.01, 2);
        let window = Window { low: 0.0, high: 4.0 };
        let bound = most_trials(&window, &s);
        assert_eq!(bound, 5 + 2 * 4 + 2 * 7);
        let mut worst = 0;
        for k in 0..=1600 {
            let edge = -7.99 + k as f64 * 0.0124;
            for neighbour in [
                None,
                Some(edge),
                Some(edge + 0.003),
                Some(edge - 0.9),
                Some(edge + 0.49),
                Some(edge - 0.02),
            ] {
                let (result, tried) = search((0.0, 4.0), neighbour, &s, at_edge(edge));
                assert_found(result, edge, s.resolution);
                assert!(tried.len() <= bound, "{edge} from {neighbour:?}: {} trials", tried.len());
                if neighbour.is_none() {
                    assert!(tried.len() <= bound - 7, "{edge}: {} trials", tried.len());
                }
                worst = worst.max(tried.len());
            }
        }
        assert!(worst > bound - 3, "the bound {bound} is loose: {worst}");
    }

    #[test]
    fn garbled_settings_fail() {
        let good = settings(5, 0.01, 0);
        for (window, s) in [
            ((1.0, 1.0), good),
            ((2.0, 1.0), good),
            ((f64::NAN, 1.0), good),
            ((0.0, 4.0), settings(1, 0.01, 0)),
            ((0.0, 4.0), settings(5, 0.0, 0)),
            ((0.0, 4.0), settings(5, f64::NAN, 0)),
        ] {
            let (result, tried) = search(window, None, &s, at_edge(1.3));
            message(result);
            assert!(tried.is_empty());
        }
    }
}
