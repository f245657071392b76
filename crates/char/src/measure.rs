use crate::corner::Corner;
use crate::library::{when, Arc, CellSpec, Sense, GROUND, POWER};
use crate::session::Session;
use crate::table::{bends, midpoint, Table};
use crate::CharError;
use std::path::Path;

/// Simulator options of every deck, the same as in signoff's [spice] options.
pub const OPTIONS: &str = "gmin=1e-18 abstol=1e-16 chgtol=1e-19 vntol=1e-7 reltol=1e-4 method=gear";

/// Shares of the swing for delay and slew.
pub const DELAY_SHARE: f64 = 0.5;
pub const SLEW_LOW: f64 = 0.2;
pub const SLEW_HIGH: f64 = 0.8;

/// Output must end within this share of its rail, or the run is repeated
/// with twice the time.
const SETTLE_SHARE: f64 = 0.02;
const MAX_DOUBLINGS: usize = 12;

/// One edge at one table point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    /// Input 50% to output 50%, ns.
    pub delay: f64,
    /// Output 20% to 80%, ns.
    pub transition: f64,
    /// Energy from the supply, less leakage and the load's C V2, fJ.
    pub energy: f64,
    /// Charge the input source delivered over its edge, fC.
    pub input_charge: f64,
}

/// The six tables of one arc, indexed by input slew (ns) and load (fF).
#[derive(Debug, Clone, PartialEq)]
pub struct ArcTables {
    pub output: &'static str,
    pub arc: Arc,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinCapacitance {
    pub pin: &'static str,
    /// fF, from the input rising and falling at the stated point.
    pub rise: f64,
    pub fall: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Characterised {
    pub cell: &'static str,
    pub corner: Corner,
    pub arcs: Vec<ArcTables>,
    pub capacitance: Vec<PinCapacitance>,
    /// (Liberty `when`, leakage in pW) for every input state, and for a
    /// flop every stored state too.
    pub leakage: Vec<(String, f64)>,
    pub flop: Option<crate::flop::FlopTables>,
}

/// Where the measurement stands, for error messages.
#[derive(Debug, Clone)]
pub(crate) struct Place<'a> {
    pub cell: &'a str,
    pub corner: &'a str,
}

impl Place<'_> {
    pub(crate) fn point(&self, what: &str) -> String {
        format!("cell {} corner {} {}", self.cell, self.corner, what)
    }
}

pub(crate) fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

/// Reads the port order from the `.subckt` line of an extracted netlist.
pub fn ports(netlist: &str, cell: &str) -> Option<Vec<String>> {
    netlist.lines().find_map(|l| {
        let mut words = l.split_whitespace();
        let head = words.next()?;
        if head.eq_ignore_ascii_case(".subckt") && words.next()? == cell {
            Some(words.map(String::from).collect())
        } else {
            None
        }
    })
}

/// The first lines of every deck: title, kit models, netlist, options and
/// temperature.
pub(crate) fn deck_head(title: &str, corner: &Corner, netlist: &Path, models: &Path) -> String {
    let mut d = String::new();
    d += &format!("* {title}\n");
    d += &format!(".lib \"{}\" {}\n", models.display(), corner.section);
    d += &format!(".include \"{}\"\n", netlist.display());
    d += &format!(".option {OPTIONS}\n");
    d += &format!(".temp {}\n", corner.temp);
    d
}

/// The supplies, the cell wired by its port order, and a load on each output.
pub(crate) fn deck_cell(spec: &CellSpec, ports: &[String]) -> String {
    let mut d = String::new();
    d += "vpwr vpwr 0 {vdd}\n";
    d += "vgnd vgnd 0 0\n";
    let wired: Vec<String> = ports
        .iter()
        .map(|p| {
            if POWER.contains(&p.as_str()) {
                "vpwr".to_string()
            } else if GROUND.contains(&p.as_str()) {
                "vgnd".to_string()
            } else {
                node(p)
            }
        })
        .collect();
    d += &format!("xdut {} {}\n", wired.join(" "), spec.name);
    for out in spec.outputs {
        d += &format!("c_{0} {0} 0 {{cload}}\n", node(out.name));
    }
    d += ".end\n";
    d
}

pub fn deck(spec: &CellSpec, corner: &Corner, netlist: &Path, models: &Path, ports: &[String]) -> String {
    let mut d = deck_head(&format!("{} at {}", spec.name, corner.name), corner, netlist, models);
    d += &format!(".param vdd={} tslew=1n cload=1f\n", corner.vdd);
    for pin in spec.inputs {
        let n = node(pin);
        d += &format!(".param {n}_from=0 {n}_to=0\n");
        // Straight ramp whose 20-80% time is tslew, starting after a third of it.
        d += &format!("v_{n} {n} 0 pwl(0 {{{n}_from}} {{tslew/3}} {{{n}_from}} {{tslew/3+tslew/0.6}} {{{n}_to}})\n");
    }
    d + &deck_cell(spec, ports)
}

fn parse_values(line: &str, count: usize, place: &str) -> Result<Vec<f64>, CharError> {
    let words: Vec<&str> = line.split_whitespace().skip(1).collect();
    let values: Result<Vec<f64>, _> = words.iter().map(|w| w.parse::<f64>()).collect();
    match values {
        Ok(v) if v.len() == count && v.iter().all(|x| x.is_finite()) => Ok(v),
        _ => Err(CharError::Measurement {
            place: place.to_string(),
            line: line.to_string(),
        }),
    }
}

/// Reads the port order of a cell's extracted netlist, checks that every pin
/// is a port, makes the run folder and returns the port order with the
/// whole paths of the netlist and the models, as ngspice runs elsewhere.
pub(crate) fn checked_netlist(
    spec: &CellSpec,
    place: &Place,
    netlist: &Path,
    models: &Path,
    dir: &Path,
) -> Result<(Vec<String>, std::path::PathBuf, std::path::PathBuf), CharError> {
    let text = std::fs::read_to_string(netlist).map_err(|e| CharError::Netlist {
        place: place.point("netlist"),
        why: format!("{}: {e}", netlist.display()),
    })?;
    if text.trim().is_empty() {
        return Err(CharError::Netlist {
            place: place.point("netlist"),
            why: format!("{} is empty", netlist.display()),
        });
    }
    let ports = ports(&text, spec.name).ok_or_else(|| CharError::Netlist {
        place: place.point("netlist"),
        why: format!("{} has no .subckt {}", netlist.display(), spec.name),
    })?;
    for pin in spec.inputs.iter().chain(spec.outputs.iter().map(|o| &o.name)) {
        if !ports.iter().any(|p| p == pin) {
            return Err(CharError::Netlist {
                place: place.point("netlist"),
                why: format!("no port {pin}"),
            });
        }
    }
    std::fs::create_dir_all(dir).map_err(|e| CharError::Io(dir.into(), e))?;
    // ngspice runs in its own folder, so it is given whole paths
    let netlist = netlist.canonicalize().map_err(|e| CharError::Io(netlist.into(), e))?;
    let models = models.canonicalize().map_err(|e| CharError::Io(models.into(), e))?;
    Ok((ports, netlist, models))
}

/// One characterisation session of one cell at one corner.
pub struct Bench<'a> {
    spec: &'a CellSpec,
    corner: &'a Corner,
    session: Session,
    place: Place<'a>,
    /// Time from the end of the input ramp until the output settled, ns,
    /// per load, from the runs so far; the next run starts from it.
    settle: f64,
}

impl<'a> Bench<'a> {
    pub fn start(
        simulator: &Path,
        spec: &'a CellSpec,
        corner: &'a Corner,
        netlist: &Path,
        models: &Path,
        dir: &Path,
    ) -> Result<Bench<'a>, CharError> {
        let place = Place {
            cell: spec.name,
            corner: corner.name,
        };
        let (ports, netlist, models) = checked_netlist(spec, &place, netlist, models, dir)?;
        let session = Session::start(simulator, dir, &deck(spec, corner, &netlist, &models, &ports)).map_err(|e| {
            CharError::Run {
                place: place.point("loading the deck"),
                why: e.to_string(),
            }
        })?;
        Ok(Bench {
            spec,
            corner,
            session,
            place,
            settle: corner.slews[0],
        })
    }

    fn set_inputs(&self, state: &[(&str, bool)], moving: Option<(&str, bool)>) -> String {
        let v = self.corner.vdd;
        let mut c = String::new();
        for pin in self.spec.inputs {
            let level = state.iter().find(|(p, _)| p == pin).map(|(_, l)| *l).unwrap_or(false);
            let (from, to) = match moving {
                Some((m, rising)) if m == *pin => (if rising { 0.0 } else { v }, if rising { v } else { 0.0 }),
                _ => (if level { v } else { 0.0 }, if level { v } else { 0.0 }),
            };
            c += &format!("alterparam {}_from={}\nalterparam {}_to={}\n", node(pin), from, node(pin), to);
        }
        c
    }

    /// Leakage power in pW of one static input state.
    pub fn leakage(&mut self, state: &[(&str, bool)]) -> Result<f64, CharError> {
        let place = self.place.point(&format!("leakage {}", when(state)));
        let cmd = format!(
            "{}reset\nop\nlet ileak = -vpwr#branch\necho ALROW leak $&ileak",
            self.set_inputs(state, None)
        );
        let lines = self.session.run(&cmd).map_err(|e| CharError::Run {
            place: place.clone(),
            why: e.to_string(),
        })?;
        let line = lines.iter().find(|l| l.starts_with("leak")).ok_or_else(|| CharError::Measurement {
            place: place.clone(),
            line: "no leakage line".into(),
        })?;
        let amps = parse_values(line, 1, &place)?[0];
        Ok(amps * self.corner.vdd * 1e12)
    }

    /// One input edge at one table point; `leak` holds the leakage in pW of
    /// the states before and after it.
    pub fn edge(
        &mut self,
        arc: &Arc,
        output: &str,
        side: &[(&str, bool)],
        input_rising: bool,
        slew: f64,
        load: f64,
        leak: (f64, f64),
    ) -> Result<Edge, CharError> {
        let v = self.corner.vdd;
        let output_rising = input_rising == (arc.sense == Sense::Positive);
        let place = self.place.point(&format!(
            "arc {}->{} ({}) input {} slew {} ns load {} fF",
            arc.from,
            output,
            if side.is_empty() { "no side inputs".to_string() } else { when(side) },
            if input_rising { "rising" } else { "falling" },
            slew,
            load
        ));
        let ramp_end = slew / 3.0 + slew / 0.6;
        let (inp, out) = (node(arc.from), node(output));
        let dir_in = if input_rising { "rise" } else { "fall" };
        let dir_out = if output_rising { "rise" } else { "fall" };
        let target = if output_rising { v } else { 0.0 };
        let mut stop = ramp_end + 4.0 * self.settle;
        for _ in 0..MAX_DOUBLINGS {
            let cmd = format!(
                "{inputs}alterparam tslew={slew}n\nalterparam cload={load}f\nreset\n\
                 tran {step}n {stop}n\n\
                 meas tran tin when v({inp})={mid} {dir_in}=1\n\
                 meas tran tmid when v({out})={mid} {dir_out}=1\n\
                 meas tran tlow when v({out})={low} {dir_out}=1\n\
                 meas tran thigh when v({out})={high} {dir_out}=1\n\
                 meas tran qsup integ i(vpwr) from=0 to={stop}n\n\
                 meas tran qin integ i(v_{inp}) from=0 to={stop}n\n\
                 meas tran vend find v({out}) at={end}n\n\
                 echo ALROW edge $&tin $&tmid $&tlow $&thigh $&qsup $&qin $&vend",
                inputs = self.set_inputs(side, Some((arc.from, input_rising))),
                step = stop / 1000.0,
                end = stop * 0.999,
                mid = v * DELAY_SHARE,
                low = v * SLEW_LOW,
                high = v * SLEW_HIGH,
            );
            let lines = self.session.run(&cmd).map_err(|e| CharError::Run {
                place: place.clone(),
                why: e.to_string(),
            })?;
            let line = lines.iter().find(|l| l.starts_with("edge")).cloned().unwrap_or_default();
            let words = line.split_whitespace().count();
            let vend_ok = line
                .split_whitespace()
                .last()
                .and_then(|w| w.parse::<f64>().ok())
                .map(|x| (x - target).abs() <= SETTLE_SHARE * v);
            // A crossing not reached yet or an output still moving: run longer.
            if words < 8 || vend_ok != Some(true) {
                if words == 8 && vend_ok.is_none() {
                    return Err(CharError::Measurement { place, line });
                }
                stop *= 2.0;
                continue;
            }
            let x = parse_values(&line, 7, &place)?;
            let (tin, tmid, tlow, thigh, qsup, qin) = (x[0], x[1], x[2], x[3], x[4], x[5]);
            let transition = if output_rising { thigh - tlow } else { tlow - thigh };
            let settled_at = if output_rising { thigh } else { tlow };
            self.settle = self.settle.max((settled_at * 1e9 - ramp_end).max(0.0));
            let stop_s = stop * 1e-9;
            let leakage_energy = (leak.0 * tin + leak.1 * (stop_s - tin)) * 1e-12;
            let load_energy = if output_rising { load * 1e-15 * v * v } else { 0.0 };
            let energy = -qsup * v - leakage_energy - load_energy;
            return Ok(Edge {
                delay: (tmid - tin) * 1e9,
                transition: transition * 1e9,
                energy: energy * 1e15,
                input_charge: qin.abs() * 1e15,
            });
        }
        Err(CharError::Measurement {
            place,
            line: format!("output never settled within {} doublings", MAX_DOUBLINGS),
        })
    }

    pub fn finish(self) -> Result<(), CharError> {
        self.session.finish()
    }
}

/// Both edges of an arc over a grid, for one side state.
struct Sweep {
    rise: Vec<Vec<Edge>>,
    fall: Vec<Vec<Edge>>,
}

fn sweep(
    bench: &mut Bench,
    arc: &Arc,
    output: &str,
    side: &[(&str, bool)],
    slews: &[f64],
    loads: &[f64],
    leak: &dyn Fn(bool) -> (f64, f64),
) -> Result<Sweep, CharError> {
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    for &s in slews {
        let mut r = Vec::new();
        let mut f = Vec::new();
        for &l in loads {
            // output rising and falling, by the arc's sense
            let up = arc.sense == Sense::Negative;
            r.push(bench.edge(arc, output, side, !up, s, l, leak(!up))?);
            f.push(bench.edge(arc, output, side, up, s, l, leak(up))?);
        }
        rise.push(r);
        fall.push(f);
    }
    Ok(Sweep { rise, fall })
}

fn pick(grid: &[Vec<Edge>], f: fn(&Edge) -> f64) -> Vec<Vec<f64>> {
    grid.iter().map(|row| row.iter().map(f).collect()).collect()
}

/// Adds index points where either delay table bends, probing the middle of
/// each interval along one index at the middle of the other.
fn refine(
    bench: &mut Bench,
    arc: &Arc,
    output: &str,
    side: &[(&str, bool)],
    slews: &mut Vec<f64>,
    loads: &mut Vec<f64>,
    leak: &dyn Fn(bool) -> (f64, f64),
) -> Result<(), CharError> {
    let first = sweep(bench, arc, output, side, slews, loads, leak)?;
    let (mid_s, mid_l) = (slews.len() / 2, loads.len() / 2);

    // along the slews, at the middle load
    let probes: Vec<f64> = slews.windows(2).map(|w| midpoint(w[0], w[1])).collect();
    let probe = sweep(bench, arc, output, side, &probes, &[loads[mid_l]], leak)?;
    let mut add_slews = Vec::new();
    for grid in [(&first.rise, &probe.rise), (&first.fall, &probe.fall)] {
        let ends: Vec<f64> = grid.0.iter().map(|row| row[mid_l].delay).collect();
        let mids: Vec<f64> = grid.1.iter().map(|row| row[0].delay).collect();
        for k in bends(slews, &ends, &mids) {
            add_slews.push(probes[k]);
        }
    }

    // along the loads, at the middle slew
    let probes: Vec<f64> = loads.windows(2).map(|w| midpoint(w[0], w[1])).collect();
    let probe = sweep(bench, arc, output, side, &[slews[mid_s]], &probes, leak)?;
    let mut add_loads = Vec::new();
    for grid in [(&first.rise, &probe.rise), (&first.fall, &probe.fall)] {
        let ends: Vec<f64> = grid.0[mid_s].iter().map(|e| e.delay).collect();
        let mids: Vec<f64> = grid.1[0].iter().map(|e| e.delay).collect();
        for k in bends(loads, &ends, &mids) {
            add_loads.push(probes[k]);
        }
    }

    for (index, extra) in [(slews, add_slews), (loads, add_loads)] {
        for x in extra {
            if !index.contains(&x) && index.len() < crate::table::MAX_POINTS {
                index.push(x);
            }
        }
        index.sort_by(|a, b| a.partial_cmp(b).unwrap());
    }
    Ok(())
}

/// Characterises every arc, pin and leakage state of a cell at a corner.
pub fn characterise(
    simulator: &Path,
    spec: &'static CellSpec,
    corner: &Corner,
    netlist: &Path,
    models: &Path,
    dir: &Path,
    loads: &[f64],
    refine_grid: bool,
) -> Result<Characterised, CharError> {
    let mut bench = Bench::start(simulator, spec, corner, netlist, models, dir)?;

    let mut leakage = Vec::new();
    for state in spec.states() {
        let p = bench.leakage(&state)?;
        leakage.push((when(&state), p));
    }
    let leak_of = |state: &[(&str, bool)]| {
        let w = when(state);
        leakage.iter().find(|(s, _)| *s == w).map(|(_, p)| *p).unwrap_or(0.0)
    };

    let mut arcs = Vec::new();
    let mut capacitance: Vec<PinCapacitance> = Vec::new();
    for out in spec.outputs {
        for arc in out.arcs {
            let mut slews = corner.slews.to_vec();
            let mut loads = loads.to_vec();
            let mut merged: Option<ArcTables> = None;
            for (k, side) in arc.side_states.iter().enumerate() {
                let before_after = |rising: bool| {
                    let mut before: Vec<(&str, bool)> = side.to_vec();
                    before.push((arc.from, !rising));
                    let mut after: Vec<(&str, bool)> = side.to_vec();
                    after.push((arc.from, rising));
                    let order = |s: &mut Vec<(&str, bool)>| {
                        s.sort_by_key(|(p, _)| spec.inputs.iter().position(|q| q == p));
                    };
                    order(&mut before);
                    order(&mut after);
                    (leak_of(&before), leak_of(&after))
                };
                if k == 0 && refine_grid {
                    refine(&mut bench, arc, out.name, side, &mut slews, &mut loads, &before_after)?;
                }
                let s = sweep(&mut bench, arc, out.name, side, &slews, &loads, &before_after)?;
                let tables = ArcTables {
                    output: out.name,
                    arc: arc.clone(),
                    cell_rise: Table::new(slews.clone(), loads.clone(), pick(&s.rise, |e| e.delay)),
                    cell_fall: Table::new(slews.clone(), loads.clone(), pick(&s.fall, |e| e.delay)),
                    rise_transition: Table::new(slews.clone(), loads.clone(), pick(&s.rise, |e| e.transition)),
                    fall_transition: Table::new(slews.clone(), loads.clone(), pick(&s.fall, |e| e.transition)),
                    rise_power: Table::new(slews.clone(), loads.clone(), pick(&s.rise, |e| e.energy)),
                    fall_power: Table::new(slews.clone(), loads.clone(), pick(&s.fall, |e| e.energy)),
                };
                for (name, t) in [
                    ("cell_rise", &tables.cell_rise),
                    ("cell_fall", &tables.cell_fall),
                    ("rise_transition", &tables.rise_transition),
                    ("fall_transition", &tables.fall_transition),
                ] {
                    if let Some((i, j)) = t.first_shrink_with_load() {
                        return Err(CharError::NotGrowing {
                            place: bench.place.point(&format!(
                                "arc {}->{} table {} at slew {} ns load {} fF",
                                arc.from, out.name, name, t.slews[i], t.loads[j]
                            )),
                        });
                    }
                }

                // pin capacitance at the stated point: middle slew, middle load
                let (i, j) = (slews.len() / 2, loads.len() / 2);
                let up = arc.sense == Sense::Negative;
                let (q_rise, q_fall) = if up {
                    (s.fall[i][j].input_charge, s.rise[i][j].input_charge)
                } else {
                    (s.rise[i][j].input_charge, s.fall[i][j].input_charge)
                };
                let cap = PinCapacitance {
                    pin: arc.from,
                    rise: q_rise / corner.vdd,
                    fall: q_fall / corner.vdd,
                };
                match capacitance.iter_mut().find(|c| c.pin == arc.from) {
                    Some(c) => {
                        c.rise = c.rise.max(cap.rise);
                        c.fall = c.fall.max(cap.fall);
                    }
                    None => capacitance.push(cap),
                }

                merged = Some(match merged {
                    None => tables,
                    Some(m) => worst_tables(&m, &tables),
                });
            }
            arcs.push(merged.expect("an arc has at least one side state"));
        }
    }
    bench.finish()?;
    Ok(Characterised {
        cell: spec.name,
        corner: corner.clone(),
        arcs,
        capacitance,
        leakage,
        flop: None,
    })
}

/// The slowest of two side states, table by table.
pub fn worst_tables(a: &ArcTables, b: &ArcTables) -> ArcTables {
    ArcTables {
        output: a.output,
        arc: a.arc.clone(),
        cell_rise: a.cell_rise.worst(&b.cell_rise),
        cell_fall: a.cell_fall.worst(&b.cell_fall),
        rise_transition: a.rise_transition.worst(&b.rise_transition),
        fall_transition: a.fall_transition.worst(&b.fall_transition),
        rise_power: a.rise_power.worst(&b.rise_power),
        fall_power: a.fall_power.worst(&b.fall_power),
    }
}

/// The largest leakage over the states, as the cell's default leakage.
pub fn worst_leakage(leakage: &[(String, f64)]) -> f64 {
    leakage.iter().map(|(_, p)| *p).fold(f64::NEG_INFINITY, f64::max)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_from_the_subckt_line() {
        let net = "* x\n.subckt alrow__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB p\n.ends\n";
        assert_eq!(ports(net, "alrow__inv_1").unwrap(), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert!(ports(net, "alrow__nokit_1").is_none());
    }

    #[test]
    fn worst_leakage_in_either_order() {
        let a = vec![("!A".to_string(), 3.0), ("A".to_string(), 7.0)];
        let b = vec![("!A".to_string(), 7.0), ("A".to_string(), 3.0)];
        assert_eq!(worst_leakage(&a), 7.0);
        assert_eq!(worst_leakage(&b), 7.0);
    }

    #[test]
    fn garbled_values_fail() {
        assert!(parse_values("edge 1 2 x", 3, "p").is_err());
        assert!(parse_values("edge 1 2", 3, "p").is_err());
        assert!(parse_values("edge 1 2 nan", 3, "p").is_err());
        assert_eq!(parse_values("edge 1 2 3", 3, "p").unwrap(), vec![1.0, 2.0, 3.0]);
    }
}
