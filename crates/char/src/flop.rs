//! Sequential characterisation of a flop: clock to output, setup and hold,
//! pulse widths, energy and leakage per stored state.

use crate::table::Table;

/// Every figure of one flop at one corner. Delay tables are indexed by
/// CK slew (rows) and Q load (columns); constraint tables by D slew (rows)
/// and CK slew (columns), all in ns, fF and fJ.
#[derive(Debug, Clone, PartialEq)]
pub struct FlopTables {
    /// CK 50% to Q 50%, capturing a 1 into a stored 0, and a 0 into a 1.
    pub clock_to_q_rise: Table,
    pub clock_to_q_fall: Table,
    pub q_rise_transition: Table,
    pub q_fall_transition: Table,
    /// Energy of a rising CK edge that moves Q, less that of a rising CK
    /// edge that leaves Q where it was, less leakage and the load's C V2.
    pub q_rise_power: Table,
    pub q_fall_power: Table,
    /// Least time from D 50% to CK 50% (setup) and from CK 50% to D 50%
    /// (hold), for D rising and D falling.
    pub setup_rise: Table,
    pub setup_fall: Table,
    pub hold_rise: Table,
    pub hold_fall: Table,
    /// Least CK high and CK low time, 50% to 50%, at the smallest CK slew.
    pub min_pulse_high: f64,
    pub min_pulse_low: f64,
    /// CK slews of the CK pin's own energy, with Q held.
    pub clock_slews: Vec<f64>,
    /// Energy of a rising and a falling CK edge that leave Q where it was,
    /// less leakage, per CK slew.
    pub clock_rise_power: Vec<f64>,
    pub clock_fall_power: Vec<f64>,
    /// D slews of the D pin's own energy, with CK low.
    pub data_slews: Vec<f64>,
    pub data_rise_power: Vec<f64>,
    pub data_fall_power: Vec<f64>,
}

use crate::corner::Corner;
use crate::library::{CellSpec, Flop};
use crate::measure::{deck_cell, deck_head, node, Characterised, PinCapacitance, Place, DELAY_SHARE, SLEW_HIGH, SLEW_LOW};
use crate::search::{self, Settings, Window};
use crate::session::Session;
use crate::CharError;
use std::path::Path;

/// A capture passes only when Q crosses within this share of its nominal
/// CK to Q delay, so that a late capture that may still revert is a fail.
pub const LATE_CAPTURE: f64 = 1.1;
/// Q and the judged internal nodes must end within this share of the supply
/// of their rails.
pub const RAIL_SHARE: f64 = 0.1;
/// Settle time after an edge, in nominal CK to Q delays.
const SETTLE_DELAYS: f64 = 4.0;
const MAX_DOUBLINGS: usize = 12;
/// D's lead over a measured edge is doubled until CK to Q moves by less than
/// this share, well under the 5% to which the Liberty must re-simulate.
const LEAD_TOLERANCE: f64 = 0.01;
/// Every D lead must be at least this many times the setup of its slews.
const LEAD_OVER_SETUP: f64 = 2.0;
/// Least time a leakage state is held before its current is read, ns.
const LEAKAGE_SETTLE: f64 = 1e9;
/// Index positions of the corner's slew grid used for the constraint tables.
const CONSTRAINT_SLEWS: [usize; 3] = [0, 3, 6];

/// The 20-80% slew of a straight ramp and the time it takes from rail to rail.
fn ramp(slew: f64) -> f64 {
    slew / (SLEW_HIGH - SLEW_LOW)
}

/// One transient of the flop: a preparing capture that stores `stored`,
/// then the measured rising CK edge, whose 50% point is `edge` (ns). D
/// starts at `stored`, moves to `first` with its 50% point at `edge - setup`,
/// and to `second` at `edge + hold`.
#[derive(Debug, Clone)]
struct Run {
    stored: bool,
    first: bool,
    second: bool,
    clock_slew: f64,
    data_slew: f64,
    load: f64,
    /// Setup and hold offsets of the two D moves; None leaves D still.
    setup: Option<f64>,
    hold: Option<f64>,
    /// CK high time of the measured pulse, 50% to 50%; None for a long one.
    high: Option<f64>,
    /// CK low time before the measured edge; None for a long one.
    low: Option<f64>,
    /// D makes its first move in the preparing CK high phase, as a short
    /// low pulse leaves no room for it.
    early: bool,
    /// Settle time after each edge (ns).
    settle: f64,
}

/// What one transient measured, times in ns from 0, charges in fC.
#[derive(Debug, Clone, Default)]
struct Outcome {
    edge: f64,
    /// Q's 50%, 20% and 80% crossings after the measured edge, if reached.
    q_mid: Option<f64>,
    q_low: Option<f64>,
    q_high: Option<f64>,
    /// Q before the measured edge and Q, n2, n3 at the end of CK high (V).
    q_before: f64,
    q_end: f64,
    nodes_end: (f64, f64),
    /// Q at the end of the low phase after the measured pulse (V).
    q_after: f64,
    /// Supply charge over CK high and over the following CK low.
    supply_high: f64,
    supply_low: f64,
    /// Charge from the CK source over its rising and falling ramps, and
    /// from the D source over its first move.
    clock_rise: f64,
    clock_fall: f64,
    data_move: f64,
    /// Supply charge over the first D move and its settle.
    supply_data: f64,
    /// Times of the windows, ns.
    high_span: f64,
    low_span: f64,
    data_span: f64,
    /// From the start of a window to the 50% point of its edge, ns.
    high_before_edge: f64,
    data_before_edge: f64,
}

struct Timeline {
    ck: [f64; 8],
    d: [f64; 4],
    edge: f64,
    fall: f64,
    stop: f64,
    data_window: (f64, f64),
}

impl Run {
    fn timeline(&self, fast: f64) -> Result<Timeline, String> {
        let h = self.settle;
        let (r0, rc, rd) = (ramp(fast), ramp(self.clock_slew), ramp(self.data_slew));
        let ck1 = h;
        let ck2 = ck1 + r0 + h;
        let setup = self.setup.unwrap_or(0.0);
        let hold = self.hold.unwrap_or(0.0);
        let low = match self.low {
            Some(w) => w,
            None => (h + r0).max(h / 2.0 + setup + rd / 2.0) + (-hold).max(0.0) + rd,
        };
        // the measured edge's 50% point; a given low time runs 50% to 50%
        let edge = ck2 + r0 / 2.0 + low;
        let ck3 = edge - rc / 2.0;
        let high = match self.high {
            Some(w) => w,
            None => rc / 2.0 + h + (hold + rd / 2.0).max(0.0),
        };
        let ck4 = edge + high - rc / 2.0;
        let stop = ck4 + rc + h;
        let first = match (self.early, self.setup) {
            (true, _) => ck1 + r0 + h / 2.0,
            (false, Some(s)) => edge - s - rd / 2.0,
            (false, None) => ck2 + r0 + h / 2.0,
        };
        let second = match self.hold {
            Some(t) => edge + t - rd / 2.0,
            None => stop + h,
        };
        let ck = [0.0, ck1, ck1 + r0, ck2, ck2 + r0, ck3, ck3 + rc, ck4];
        let d = [first, first + rd, second, second + rd];
        if ck.windows(2).any(|w| w[1] <= w[0]) || ck4 + rc >= stop {
            return Err(format!("CK times do not follow each other: {ck:?}"));
        }
        let clear = if self.early { first + rd < ck2 } else { first > ck2 + r0 };
        if !clear || d.windows(2).any(|w| w[1] <= w[0]) {
            return Err(format!("D moves {d:?} overlap the preparing capture or each other"));
        }
        Ok(Timeline {
            ck,
            d,
            edge,
            fall: ck4,
            stop,
            data_window: (first, (first + rd + h).min(ck3)),
        })
    }
}

pub struct FlopBench<'a> {
    spec: &'a CellSpec,
    flop: &'a Flop,
    corner: &'a Corner,
    session: Session,
    place: Place<'a>,
    /// The least settle time that the nominal capture needed (ns).
    settle: f64,
    /// D's lead over the measured edge, before the ramps (ns).
    lead: f64,
}

fn volts(level: bool, vdd: f64) -> f64 {
    if level {
        vdd
    } else {
        0.0
    }
}

/// The deck: the cell, a load on Q, and CK and D as straight-line sources
/// whose corners are parameters.
pub fn deck(spec: &CellSpec, corner: &Corner, netlist: &Path, models: &Path, ports: &[String]) -> String {
    let flop = spec.flop.as_ref().expect("a flop");
    let (ck, d) = (node(flop.clocked_on), node(flop.next_state));
    let mut o = deck_head(&format!("{} at {}, sequential", spec.name, corner.name), corner, netlist, models);
    o += &format!(".param vdd={} cload=1f\n", corner.vdd);
    o += ".param c0=0 c1=1n c2=2n c3=3n c4=4n c5=5n c6=6n c7=7n c8=8n\n";
    o += ".param d0=0 d1=0 d2=0 e0=9n e1=10n e2=11n e3=12n\n";
    o += &format!(
        "v_{ck} {ck} 0 pwl(0 0 {{c1}} 0 {{c2}} {{vdd}} {{c3}} {{vdd}} {{c4}} 0 {{c5}} 0 {{c6}} {{vdd}} {{c7}} {{vdd}} {{c8}} 0)\n"
    );
    o += &format!("v_{d} {d} 0 pwl(0 {{d0}} {{e0}} {{d0}} {{e1}} {{d1}} {{e2}} {{d1}} {{e3}} {{d2}})\n");
    o + &deck_cell(spec, ports)
}

/// `key=value` pairs of one echoed line; every key must be there once, with
/// a finite number.
fn values(line: &str, keys: &[&str], place: &str) -> Result<Vec<f64>, CharError> {
    let garbled = || CharError::Measurement {
        place: place.to_string(),
        line: line.to_string(),
    };
    let pairs: Vec<(&str, &str)> = line
        .split_whitespace()
        .skip(1)
        .map(|w| w.split_once('=').ok_or_else(garbled))
        .collect::<Result<_, _>>()?;
    keys.iter()
        .map(|k| {
            let found: Vec<&str> = pairs.iter().filter(|(n, _)| n == k).map(|(_, v)| *v).collect();
            match found[..] {
                [v] => v.parse::<f64>().ok().filter(|x| x.is_finite()).ok_or_else(garbled),
                _ => Err(garbled()),
            }
        })
        .collect()
}

impl<'a> FlopBench<'a> {
    pub fn start(
        simulator: &Path,
        spec: &'a CellSpec,
        corner: &'a Corner,
        netlist: &Path,
        models: &Path,
        dir: &Path,
    ) -> Result<FlopBench<'a>, CharError> {
        let flop = spec.flop.as_ref().expect("a flop");
        let place = Place {
            cell: spec.name,
            corner: corner.name,
        };
        let (ports, netlist, models) = crate::measure::checked_netlist(spec, &place, netlist, models, dir)?;
        let session = Session::start(simulator, dir, &deck(spec, corner, &netlist, &models, &ports)).map_err(|e| {
            CharError::Run {
                place: place.point("loading the deck"),
                why: e.to_string(),
            }
        })?;
        Ok(FlopBench {
            spec,
            flop,
            corner,
            session,
            place,
            settle: 200.0 * corner.slews[0],
            lead: 0.0,
        })
    }

    fn fast(&self) -> f64 {
        self.corner.slews[0]
    }

    /// D's lead over a measured edge with D settled, 50% to 50%: both ramps
    /// on top of the lead found, and never less than half a settle time.
    fn lead(&self, clock_slew: f64, data_slew: f64, settle: f64) -> f64 {
        (self.lead + ramp(clock_slew) + ramp(data_slew)).max(settle / 2.0)
    }

    /// Runs one transient and reads what it measured.
    fn run(&mut self, run: &Run, what: &str) -> Result<Outcome, CharError> {
        let place = self.place.point(what);
        let v = self.corner.vdd;
        let line = self.timeline(run).map_err(|why| CharError::Run {
            place: place.clone(),
            why,
        })?;
        let ns = |t: f64| format!("{}n", t);
        let (q, ck, d) = (node(self.spec.outputs[0].name), node(self.flop.clocked_on), node(self.flop.next_state));
        let mut c = String::new();
        for (k, t) in line.ck.iter().enumerate().skip(1) {
            c += &format!("alterparam c{k}={}\n", ns(*t));
        }
        c += &format!("alterparam c8={}\n", ns(line.ck[7] + ramp(run.clock_slew)));
        for (k, t) in line.d.iter().enumerate() {
            c += &format!("alterparam e{k}={}\n", ns(*t));
        }
        for (k, level) in [run.stored, run.first, run.second].iter().enumerate() {
            c += &format!("alterparam d{k}={}\n", volts(*level, v));
        }
        c += &format!("alterparam cload={}f\nreset\n", run.load);
        // a little past the stop, so that a value found at the stop is in range
        c += &format!("tran {} {}\n", ns(line.stop / 500.0), ns(line.stop * 1.001));
        let after = line.ck[5];
        let rising = run.first;
        let dir = if rising { "rise" } else { "fall" };
        for name in ["qmid", "qlow", "qhigh"] {
            c += &format!("let {name} = -1\n");
        }
        c += &format!("meas tran qmid when v({q})={} {dir}=1 td={}\n", v * DELAY_SHARE, ns(after));
        c += &format!("meas tran qlow when v({q})={} {dir}=1 td={}\n", v * SLEW_LOW, ns(after));
        c += &format!("meas tran qhigh when v({q})={} {dir}=1 td={}\n", v * SLEW_HIGH, ns(after));
        c += &format!("meas tran qbefore find v({q}) at={}\n", ns(after));
        c += &format!("meas tran qend find v({q}) at={}\n", ns(line.fall));
        c += &format!("meas tran qafter find v({q}) at={}\n", ns(line.stop));
        let mut keys = vec!["qmid", "qlow", "qhigh", "qbefore", "qend", "qafter"];
        let (follows, inverse) = self.flop.settled_nodes;
        for (key, n) in [("node0", follows), ("node1", inverse)] {
            c += &format!("meas tran {key} find v(xdut.{n}) at={}\n", ns(line.fall));
        }
        let window = |from: f64, to: f64| format!("from={} to={}", ns(from), ns(to));
        c += &format!("meas tran suphigh integ i(vpwr) {}\n", window(after, line.fall));
        c += &format!("meas tran suplow integ i(vpwr) {}\n", window(line.fall, line.stop));
        c += &format!("meas tran ckrise integ i(v_{ck}) {}\n", window(after, line.fall));
        c += &format!("meas tran ckfall integ i(v_{ck}) {}\n", window(line.fall, line.stop));
        c += &format!("meas tran dmove integ i(v_{d}) {}\n", window(line.data_window.0, line.data_window.1));
        c += &format!("meas tran supdata integ i(vpwr) {}\n", window(line.data_window.0, line.data_window.1));
        keys.extend(["suphigh", "suplow", "ckrise", "ckfall", "dmove", "supdata", "node0", "node1"]);
        let all = keys;
        c += &format!("echo ALROW flop {}", all.iter().map(|k| format!("{k}=$&{k}")).collect::<Vec<_>>().join(" "));
        let lines = self.session.run(&c).map_err(|e| CharError::Run {
            place: place.clone(),
            why: e.to_string(),
        })?;
        let found = lines.iter().find(|l| l.starts_with("flop")).cloned().unwrap_or_default();
        let x = values(&found, &all, &place)?;
        let reached = |t: f64| (t >= 0.0).then_some(t * 1e9);
        Ok(Outcome {
            edge: line.edge,
            q_mid: reached(x[0]),
            q_low: reached(x[1]),
            q_high: reached(x[2]),
            q_before: x[3],
            q_end: x[4],
            q_after: x[5],
            supply_high: -x[6] * 1e15,
            supply_low: -x[7] * 1e15,
            clock_rise: x[8].abs() * 1e15,
            clock_fall: x[9].abs() * 1e15,
            data_move: x[10].abs() * 1e15,
            supply_data: -x[11] * 1e15,
            nodes_end: (x[12], x[13]),
            high_span: line.fall - after,
            low_span: line.stop - line.fall,
            data_span: line.data_window.1 - line.data_window.0,
            high_before_edge: line.edge - after,
            data_before_edge: ramp(run.data_slew) / 2.0,
        })
    }

    fn timeline(&self, run: &Run) -> Result<Timeline, String> {
        run.timeline(self.fast())
    }

    /// Whether the measured capture of `run.first` (then `run.second`, which
    /// must not disturb it) passed: Q crossed within LATE_CAPTURE of
    /// `nominal` and Q and the judged nodes ended near their rails.
    fn judged(&self, run: &Run, out: &Outcome, nominal: f64, at_end_of_high: bool) -> bool {
        let v = self.corner.vdd;
        let target = run.first;
        let near = |x: f64, level: bool| (x - volts(level, v)).abs() <= RAIL_SHARE * v;
        let in_time = out.q_mid.map(|t| t - out.edge <= LATE_CAPTURE * nominal).unwrap_or(false);
        if !in_time {
            return false;
        }
        if !at_end_of_high {
            return near(out.q_after, target);
        }
        // n2 follows the captured value through CK high and n3 is its inverse
        near(out.q_end, target)
            && near(out.nodes_end.0, target)
            && near(out.nodes_end.1, !target)
    }

    /// The preparing capture must have stored its value, or nothing after
    /// it means anything.
    fn prepared(&self, run: &Run, out: &Outcome, what: &str) -> Result<(), CharError> {
        let v = self.corner.vdd;
        if (out.q_before - volts(run.stored, v)).abs() > RAIL_SHARE * v {
            return Err(CharError::Measurement {
                place: self.place.point(what),
                line: format!(
                    "Q is {:.3} V before the measured edge, not the stored {}",
                    out.q_before, run.stored as u8
                ),
            });
        }
        Ok(())
    }

    /// A capture with D settled long before the edge, run longer until Q
    /// has crossed and settled. The settle time also lengthens D's lead, so
    /// that a capture that D reached too late still comes to an end.
    fn settled_capture(&mut self, stored: bool, value: bool, slew: f64, load: f64) -> Result<(Run, Outcome), CharError> {
        let what = format!(
            "CK to Q, capturing {} over {}, CK slew {slew} ns load {load} fF",
            value as u8, stored as u8
        );
        let mut settle = self.settle;
        for _ in 0..MAX_DOUBLINGS {
            let run = Run {
                stored,
                first: value,
                second: value,
                clock_slew: slew,
                data_slew: self.fast(),
                load,
                setup: Some(self.lead(slew, self.fast(), settle)),
                hold: None,
                high: None,
                low: None,
                early: false,
                settle,
            };
            let out = self.run(&run, &what)?;
            self.prepared(&run, &out, &what)?;
            let crossed = if stored == value { true } else { out.q_high.is_some() && out.q_low.is_some() };
            let delay = out.q_mid.map(|t| t - out.edge);
            let long_enough = delay.map(|d| SETTLE_DELAYS * d <= settle).unwrap_or(stored == value);
            let v = self.corner.vdd;
            if crossed && long_enough && (out.q_end - volts(value, v)).abs() <= RAIL_SHARE * v {
                self.settle = self.settle.max(settle);
                return Ok((run, out));
            }
            settle *= 2.0;
        }
        Err(CharError::Measurement {
            place: self.place.point(&what),
            line: format!("Q never settled within {MAX_DOUBLINGS} doublings"),
        })
    }

    /// Finds the lead of D over the measured edge from the captures at the
    /// smallest CK slew and `load`.
    fn find_lead(&mut self, load: f64) -> Result<(), CharError> {
        let slew = self.fast();
        for value in [true, false] {
            let place = self.place.point(&format!("D's lead before capturing {}", value as u8));
            let lead = converged_lead(&place, &mut |least: f64| {
                let kept = self.lead;
                self.lead = self.lead.max(least);
                let captured = self.settled_capture(!value, value, slew, load);
                self.lead = kept;
                let (run, out) = captured?;
                let used = run.setup.expect("a settled capture leads") - 2.0 * ramp(slew);
                Ok((used, out.q_mid.expect("settled") - out.edge))
            })?;
            println!("{place}: {lead:.1} ns");
            self.lead = self.lead.max(lead);
        }
        Ok(())
    }

    /// Leakage in pW with CK at `clock`, D at `data` and `stored` in the flop,
    /// averaged over the last fifth of a settle of at least LEAKAGE_SETTLE.
    fn leakage(&mut self, clock: bool, data: bool, stored: bool) -> Result<f64, CharError> {
        let what = format!("leakage CK={} D={} stored {}", clock as u8, data as u8, stored as u8);
        let place = self.place.point(&what);
        // Slow edges here: the 1 s run allows long steps, and a sharp edge
        // after a long step stops ngspice with too small a time step at ff.
        let h = 4.0 * self.settle;
        let r0 = ramp(self.fast()).max(h / 20.0);
        let v = self.corner.vdd;
        let ns = |t: f64| format!("{}n", t);
        // store with one rising edge, then fall or stay high, then move D
        let ck1 = h;
        let ck2 = ck1 + r0 + h;
        let mut ck = vec![ck1, ck1 + r0, ck2];
        let move_d = if clock { ck1 + r0 + h / 2.0 } else { ck2 + r0 + h / 2.0 };
        // The last floating node settles over hundreds of ms at ss -40 C,
        // while the steps ngspice takes stay few, so every state gets 1 s.
        let stop = move_d + r0 + (2.0 * h).max(LEAKAGE_SETTLE);
        if clock {
            ck[2] = stop;
            ck.extend([stop + 1.0, stop + 2.0, stop + 3.0, stop + 4.0, stop + 5.0]);
        } else {
            ck.extend([ck2 + r0, stop + 1.0, stop + 2.0, stop + 3.0, stop + 4.0]);
        }
        let mut c = String::new();
        for (k, t) in ck.iter().enumerate() {
            c += &format!("alterparam c{}={}\n", k + 1, ns(*t));
        }
        for (k, t) in [move_d, move_d + r0, stop + 5.0, stop + 6.0].iter().enumerate() {
            c += &format!("alterparam e{k}={}\n", ns(*t));
        }
        for (k, level) in [stored, data, data].iter().enumerate() {
            c += &format!("alterparam d{k}={}\n", volts(*level, v));
        }
        let q = node(self.spec.outputs[0].name);
        c += &format!("alterparam cload={}f\nreset\n", crate::corner::LOADS[0]);
        c += &format!("tran {} {}\n", ns(stop / 500.0), ns(stop * 1.001));
        c += &format!("meas tran ileak avg i(vpwr) from={} to={}\n", ns(0.8 * stop), ns(stop));
        c += &format!("meas tran qend find v({q}) at={}\n", ns(stop));
        c += "echo ALROW leak ileak=$&ileak qend=$&qend";
        let lines = self.session.run(&c).map_err(|e| CharError::Run {
            place: place.clone(),
            why: e.to_string(),
        })?;
        let found = lines.iter().find(|l| l.starts_with("leak")).cloned().unwrap_or_default();
        let x = values(&found, &["ileak", "qend"], &place)?;
        if (x[1] - volts(stored, v)).abs() > RAIL_SHARE * v {
            return Err(CharError::Measurement {
                place,
                line: format!("Q is {:.3} V, not the stored {}", x[1], stored as u8),
            });
        }
        Ok(-x[0] * v * 1e12)
    }

    pub fn finish(self) -> Result<(), CharError> {
        self.session.finish()
    }
}

/// Liberty `when` of a flop state, such as `!CK&D&IQ`.
fn state_when(flop: &Flop, clock: bool, data: bool, stored: bool) -> String {
    let term = |name: &str, level: bool| if level { name.to_string() } else { format!("!{name}") };
    format!(
        "{}&{}&{}",
        term(flop.clocked_on, clock),
        term(flop.next_state, data),
        term(flop.state.0, stored)
    )
}

/// Doubles D's lead over the measured edge until CK to Q moves by less
/// than LEAD_TOLERANCE, and returns the longer lead of the last pair.
/// `capture` runs a settled capture with a lead of at least the one given
/// and returns the lead it used and its CK to Q delay.
fn converged_lead(place: &str, capture: &mut dyn FnMut(f64) -> Result<(f64, f64), CharError>) -> Result<f64, CharError> {
    let (mut lead, mut delay) = capture(0.0)?;
    for _ in 0..MAX_DOUBLINGS {
        let (longer_lead, longer) = capture(2.0 * lead)?;
        if (longer - delay).abs() <= LEAD_TOLERANCE * longer {
            return Ok(longer_lead);
        }
        (lead, delay) = (longer_lead, longer);
    }
    Err(CharError::Lead {
        place: place.to_string(),
        why: format!("CK to Q still moved by more than {LEAD_TOLERANCE} of itself at a lead of {lead} ns"),
    })
}

/// Every lead that D was given, `lead(data slew, clock slew)`, against
/// LEAD_OVER_SETUP times the greater setup at the same slews.
fn check_leads(place: &Place, lead: &dyn Fn(f64, f64) -> f64, rise: &Table, fall: &Table) -> Result<(), CharError> {
    for (i, &data_slew) in rise.slews.iter().enumerate() {
        for (j, &clock_slew) in rise.loads.iter().enumerate() {
            let setup = rise.at(i, j).max(fall.at(i, j));
            let given = lead(data_slew, clock_slew);
            if given < LEAD_OVER_SETUP * setup {
                return Err(CharError::Lead {
                    place: place.point(&format!("D's lead at D slew {data_slew} ns, CK slew {clock_slew} ns")),
                    why: format!("D led the edge by {given:.1} ns, less than {LEAD_OVER_SETUP} times its setup of {setup:.1} ns"),
                });
            }
        }
    }
    Ok(())
}

/// Characterises a flop at one corner.
pub fn characterise(
    simulator: &Path,
    spec: &'static CellSpec,
    corner: &Corner,
    netlist: &Path,
    models: &Path,
    dir: &Path,
    loads: &[f64],
) -> Result<Characterised, CharError> {
    let flop = spec.flop.as_ref().expect("a flop");
    let mut bench = FlopBench::start(simulator, spec, corner, netlist, models, dir)?;
    let v = corner.vdd;
    let slews = corner.slews.to_vec();
    let mid_load = loads[loads.len() / 2];

    // CK to Q from both stored states, and the same edges with Q held
    bench.find_lead(loads[0])?;
    let mut grids = [Vec::new(), Vec::new()];
    let mut held = [Vec::new(), Vec::new()];
    for &slew in &slews {
        for (k, value) in [true, false].into_iter().enumerate() {
            let mut row = Vec::new();
            for &load in loads {
                row.push(bench.settled_capture(!value, value, slew, load)?);
            }
            grids[k].push(row);
            held[k].push(bench.settled_capture(value, value, slew, mid_load)?);
        }
    }

    // leakage of every state
    let mut leakage = Vec::new();
    for stored in [false, true] {
        for data in [false, true] {
            for clock in [false, true] {
                let p = bench.leakage(clock, data, stored)?;
                leakage.push((state_when(flop, clock, data, stored), p));
            }
        }
    }
    let leak = |clock: bool, data: bool, stored: bool| {
        let w = state_when(flop, clock, data, stored);
        leakage.iter().find(|(s, _)| *s == w).map(|(_, p)| *p).unwrap_or(0.0)
    };

    // delay, transition and energy tables
    let delay = |k: usize| -> Vec<Vec<f64>> {
        grids[k]
            .iter()
            .map(|row| row.iter().map(|(_, o)| o.q_mid.expect("settled") - o.edge).collect())
            .collect()
    };
    let transition = |k: usize| -> Vec<Vec<f64>> {
        grids[k]
            .iter()
            .map(|row| {
                row.iter()
                    .map(|(_, o)| (o.q_high.expect("settled") - o.q_low.expect("settled")).abs())
                    .collect()
            })
            .collect()
    };
    // Energy over CK high, in fJ, less the leakage of the state before the
    // edge up to its 50% point and of the captured state after it. pW times
    // ns is 1e-21 J, so 1e-6 fJ.
    let high_energy = |o: &Outcome, stored: bool, value: bool| {
        let before = leak(false, value, stored) * o.high_before_edge;
        let after = leak(true, value, value) * (o.high_span - o.high_before_edge);
        o.supply_high * v - (before + after) * 1e-6
    };
    let power = |k: usize, value: bool| -> Vec<Vec<f64>> {
        grids[k]
            .iter()
            .zip(&held[k])
            .map(|(row, (_, still))| {
                row.iter()
                    .map(|(run, o)| {
                        let load_energy = if value { run.load * v * v } else { 0.0 };
                        high_energy(o, !value, value) - load_energy - high_energy(still, value, value)
                    })
                    .collect()
            })
            .collect()
    };
    let table = |values: Vec<Vec<f64>>| Table::new(slews.clone(), loads.to_vec(), values);
    let clock_to_q_rise = table(delay(0));
    let clock_to_q_fall = table(delay(1));

    // the CK pin's own energy, Q held, the mean of both stored states
    let mut clock_rise_power = Vec::new();
    let mut clock_fall_power = Vec::new();
    for i in 0..slews.len() {
        let (one, zero) = (&held[0][i].1, &held[1][i].1);
        clock_rise_power.push((high_energy(one, true, true) + high_energy(zero, false, false)) / 2.0);
        let low_energy = |o: &Outcome, value: bool| o.supply_low * v - leak(false, value, value) * o.low_span * 1e-6;
        clock_fall_power.push((low_energy(one, true) + low_energy(zero, false)) / 2.0);
    }

    // pin capacitance at the middle slew, charge over swing
    let mid = slews.len() / 2;
    let (one, zero) = (&held[0][mid].1, &held[1][mid].1);
    let mut capacitance = vec![PinCapacitance {
        pin: flop.clocked_on,
        rise: (one.clock_rise + zero.clock_rise) / 2.0 / v,
        fall: (one.clock_fall + zero.clock_fall) / 2.0 / v,
    }];

    // the D pin's own energy with CK low: D moves from the stored value
    let mut data_rise_power = Vec::new();
    let mut data_fall_power = Vec::new();
    let mut data_charge = (0.0, 0.0);
    for (i, &slew) in slews.iter().enumerate() {
        for value in [true, false] {
            let what = format!("D {} with CK low, D slew {slew} ns", if value { "rising" } else { "falling" });
            let run = Run {
                stored: !value,
                first: value,
                second: value,
                clock_slew: bench.fast(),
                data_slew: slew,
                load: mid_load,
                setup: None,
                hold: None,
                high: None,
                low: None,
                early: false,
                settle: bench.settle * SETTLE_DELAYS,
            };
            let o = bench.run(&run, &what)?;
            bench.prepared(&run, &o, &what)?;
            // the stored value stays; D's own level changes at its 50% point
            let before = leak(false, !value, !value) * o.data_before_edge;
            let after = leak(false, value, !value) * (o.data_span - o.data_before_edge);
            let energy = o.supply_data * v - (before + after) * 1e-6;
            if value {
                data_rise_power.push(energy);
            } else {
                data_fall_power.push(energy);
            }
            if i == mid {
                if value {
                    data_charge.0 = o.data_move;
                } else {
                    data_charge.1 = o.data_move;
                }
            }
        }
    }
    capacitance.push(PinCapacitance {
        pin: flop.next_state,
        rise: data_charge.0 / v,
        fall: data_charge.1 / v,
    });

    // setup and hold over D slew and CK slew, at the middle load
    let constraint_slews: Vec<f64> = CONSTRAINT_SLEWS.iter().map(|&i| slews[i]).collect();
    let nominal = |value: bool, clock_slew: f64| {
        let i = slews.iter().position(|s| *s == clock_slew).expect("a table slew");
        let j = loads.iter().position(|l| *l == mid_load).expect("a table load");
        if value {
            clock_to_q_rise.at(i, j)
        } else {
            clock_to_q_fall.at(i, j)
        }
    };
    let scale = nominal(true, slews[mid]).max(nominal(false, slews[mid]));
    let settings = Settings {
        coarse_points: 6,
        resolution: 0.01 * scale,
        widenings: 4,
    };
    let constraint = |bench: &mut FlopBench, kind: &str, value: bool| -> Result<Table, CharError> {
        let mut rows = Vec::new();
        let mut neighbour = None;
        for &data_slew in &constraint_slews {
            let mut row = Vec::new();
            for &clock_slew in &constraint_slews {
                let nominal_delay = nominal(value, clock_slew);
                let settle = SETTLE_DELAYS * nominal_delay.max(scale) + ramp(data_slew);
                // the D edge that the constraint is named by
                let rising = if kind == "setup" { value } else { !value };
                let place = bench.place.point(&format!(
                    "{kind} of D {} at D slew {data_slew} ns, CK slew {clock_slew} ns",
                    if rising { "rising" } else { "falling" }
                ));
                let window = Window {
                    low: -2.0 * scale,
                    high: 3.0 * scale,
                };
                let found = search::edge(&place, window, neighbour, &settings, &mut |offset: f64| {
                    // setup: D moves to the captured value `offset` before the edge;
                    // hold: D moves away from it `offset` after the edge
                    let run = Run {
                        stored: !value,
                        first: value,
                        second: if kind == "setup" { value } else { !value },
                        clock_slew,
                        data_slew,
                        load: mid_load,
                        // a hold run's first move leads by the settled lead and by its own offset
                        setup: Some(if kind == "setup" {
                            offset
                        } else {
                            bench.lead(clock_slew, data_slew, settle) + (-offset).max(0.0)
                        }),
                        hold: (kind == "hold").then_some(offset),
                        high: None,
                        low: None,
                        early: false,
                        settle,
                    };
                    let out = bench.run(&run, &place)?;
                    bench.prepared(&run, &out, &place)?;
                    Ok(bench.judged(&run, &out, nominal_delay, true))
                })?;
                println!("{place}: {found:.4} ns");
                neighbour = Some(found);
                row.push(found);
            }
            rows.push(row);
        }
        Ok(Table::new(constraint_slews.clone(), constraint_slews.clone(), rows))
    };
    let setup_rise = constraint(&mut bench, "setup", true)?;
    let setup_fall = constraint(&mut bench, "setup", false)?;
    // a hold is named by the D edge after CK, which moves away from the captured value
    let hold_rise = constraint(&mut bench, "hold", false)?;
    let hold_fall = constraint(&mut bench, "hold", true)?;

    // every lead given to D above against the setup of its slews
    check_leads(&bench.place, &|data_slew, clock_slew| bench.lead(clock_slew, data_slew, 0.0), &setup_rise, &setup_fall)?;

    // least CK high and low time at the smallest CK slew, the worse of both captures
    let fast = bench.fast();
    let pulse = |bench: &mut FlopBench, high: bool| -> Result<f64, CharError> {
        let mut worst: f64 = 0.0;
        for value in [true, false] {
            let nominal_delay = nominal(value, fast);
            let settle = SETTLE_DELAYS * nominal_delay.max(scale);
            let place = bench.place.point(&format!(
                "CK {} pulse width capturing {}",
                if high { "high" } else { "low" },
                value as u8
            ));
            // a full-swing pulse is at least its two half ramps wide
            let window = Window {
                low: 2.0 * ramp(fast),
                high: 2.0 * ramp(fast) + 3.0 * scale,
            };
            let found = search::edge(&place, window, None, &settings, &mut |width: f64| {
                let run = Run {
                    stored: !value,
                    first: value,
                    second: value,
                    clock_slew: fast,
                    data_slew: fast,
                    load: mid_load,
                    // a short low pulse has D move in the preparing high phase instead
                    setup: high.then(|| bench.lead(fast, fast, settle)),
                    hold: None,
                    high: high.then_some(width),
                    low: (!high).then_some(width),
                    early: !high,
                    settle,
                };
                let out = bench.run(&run, &place)?;
                bench.prepared(&run, &out, &place)?;
                Ok(bench.judged(&run, &out, nominal_delay, !high))
            })?;
            println!("{place}: {found:.4} ns");
            worst = worst.max(found);
        }
        Ok(worst)
    };
    let min_pulse_high = pulse(&mut bench, true)?;
    let min_pulse_low = pulse(&mut bench, false)?;
    bench.finish()?;

    let tables = FlopTables {
        q_rise_transition: table(transition(0)),
        q_fall_transition: table(transition(1)),
        q_rise_power: table(power(0, true)),
        q_fall_power: table(power(1, false)),
        clock_to_q_rise,
        clock_to_q_fall,
        setup_rise,
        setup_fall,
        hold_rise,
        hold_fall,
        min_pulse_high,
        min_pulse_low,
        clock_slews: slews.clone(),
        clock_rise_power,
        clock_fall_power,
        data_slews: slews.clone(),
        data_rise_power,
        data_fall_power,
    };
    Ok(Characterised {
        cell: spec.name,
        corner: corner.clone(),
        arcs: Vec::new(),
        capacitance,
        leakage,
        flop: Some(tables),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const KEYS: [&str; 2] = ["qmid", "qend"];

    #[test]
    fn echoed_values_by_name() {
        assert_eq!(values("flop qend=0.5 qmid=1E-09", &KEYS, "here").unwrap(), [1e-9, 0.5]);
    }

    #[test]
    fn missing_twice_or_garbled_values_fail() {
        for line in [
            "flop qmid=1E-09",
            "flop qmid=1E-09 qend=",
            "flop qmid=1E-09 qend=0.5 qend=0.4",
            "flop qmid=nan qend=0.5",
            "flop qmid 1E-09 qend=0.5",
            "",
        ] {
            let err = values(line, &KEYS, "cell x corner y here").unwrap_err();
            assert!(err.to_string().contains("cell x corner y here"), "{line}: {err}");
        }
    }

    fn run() -> Run {
        Run {
            stored: false,
            first: true,
            second: true,
            clock_slew: 5.0,
            data_slew: 5.0,
            load: 4.0,
            setup: None,
            hold: None,
            high: None,
            low: None,
            early: false,
            settle: 100.0,
        }
    }

    #[test]
    fn setup_and_hold_offsets_land_where_asked() {
        let mut r = run();
        r.setup = Some(40.0);
        let t = r.timeline(0.5).unwrap();
        assert!((t.edge - (t.d[0] + ramp(5.0) / 2.0) - 40.0).abs() < 1e-9);
        let mut r = run();
        r.hold = Some(-20.0);
        let t = r.timeline(0.5).unwrap();
        assert!((t.d[2] + ramp(5.0) / 2.0 - t.edge + 20.0).abs() < 1e-9);
        assert!(t.d[1] < t.d[2]);
    }

    #[test]
    fn a_pulse_narrower_than_its_ramps_fails() {
        let mut r = run();
        r.high = Some(ramp(5.0));
        assert!(r.timeline(0.5).is_err());
        r.high = Some(ramp(5.0) * 1.01);
        assert!(r.timeline(0.5).is_ok());
    }

    #[test]
    fn early_data_must_fit_the_preparing_high_phase() {
        let mut r = run();
        r.early = true;
        r.low = Some(10.0);
        assert!(r.timeline(0.5).is_ok());
        r.data_slew = 200.0;
        assert!(r.timeline(0.5).is_err());
    }

    /// A capture whose lead is at least 10 ns and whose delay follows `delays`
    /// over the leads 10, 20, 40 and so on, staying at the last value.
    fn capture(delays: &'static [f64]) -> impl FnMut(f64) -> Result<(f64, f64), CharError> {
        move |least: f64| {
            let lead = least.max(10.0);
            let step = ((lead / 10.0).log2().round() as usize).min(delays.len() - 1);
            Ok((lead, delays[step]))
        }
    }

    #[test]
    fn lead_doubles_until_the_delay_stays() {
        // 1% of 100 ns is the limit: 1.01 ns moves on, 0.99 ns stops, in either sense
        assert_eq!(converged_lead("here", &mut capture(&[150.0, 101.01, 100.0])).unwrap(), 80.0);
        assert_eq!(converged_lead("here", &mut capture(&[150.0, 100.99, 100.0])).unwrap(), 40.0);
        assert_eq!(converged_lead("here", &mut capture(&[50.0, 98.99, 100.0])).unwrap(), 80.0);
        assert_eq!(converged_lead("here", &mut capture(&[50.0, 99.01, 100.0])).unwrap(), 40.0);
    }

    #[test]
    fn a_lead_that_never_settles_or_a_failed_capture_fails() {
        let mut growing = |least: f64| Ok((least.max(10.0), least.max(10.0)));
        let err = converged_lead("cell x corner y here", &mut growing).unwrap_err();
        assert!(matches!(err, CharError::Lead { .. }), "{err}");
        assert!(err.to_string().contains("cell x corner y here"), "{err}");

        let mut failing = |least: f64| {
            if least > 15.0 {
                Err(CharError::Measurement {
                    place: "there".into(),
                    line: "Q never settled".into(),
                })
            } else {
                Ok((10.0, 150.0))
            }
        };
        let err = converged_lead("here", &mut failing).unwrap_err();
        assert!(err.to_string().contains("Q never settled"), "{err}");
    }

    #[test]
    fn every_lead_is_held_to_twice_the_greater_setup() {
        let place = Place {
            cell: "x",
            corner: "y",
        };
        let slews = vec![1.0, 100.0];
        let small = Table::new(slews.clone(), slews.clone(), vec![vec![10.0, 10.0], vec![10.0, 10.0]]);
        let large = Table::new(slews.clone(), slews.clone(), vec![vec![10.0, 10.0], vec![10.0, 30.0]]);
        // the lead at D slew 100 ns and CK slew 100 ns is 60 ns, twice the greater setup
        let lead = |data: f64, clock: f64| if data == 100.0 && clock == 100.0 { 60.0 } else { 20.0 };
        for (rise, fall) in [(&small, &large), (&large, &small)] {
            assert!(check_leads(&place, &lead, rise, fall).is_ok());
            let shorter = |data: f64, clock: f64| lead(data, clock) * 0.999;
            let err = check_leads(&place, &shorter, rise, fall).unwrap_err();
            assert!(err.to_string().contains("cell x corner y"), "{err}");
        }
        let err = check_leads(&place, &|_, _| 59.9, &small, &large).unwrap_err();
        assert!(err.to_string().contains("D slew 100 ns, CK slew 100 ns"), "{err}");
    }

    #[test]
    fn state_names() {
        let flop = Flop {
            clocked_on: "CK",
            next_state: "D",
            state: ("IQ", "IQN"),
            settled_nodes: ("n2", "n3"),
        };
        assert_eq!(state_when(&flop, true, false, true), "CK&!D&IQ");
        assert_eq!(state_when(&flop, false, true, false), "!CK&D&!IQ");
    }
}
