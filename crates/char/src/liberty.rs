use crate::corner::Corner;
use crate::flop::FlopTables;
use crate::library::{find, CellSpec};
use crate::measure::{worst_leakage, Characterised, DELAY_SHARE, SLEW_HIGH, SLEW_LOW};
use crate::table::Table;
use std::fmt::Write;

/// Numbers with six significant digits, without an exponent.
pub fn number(x: f64) -> String {
    assert!(x.is_finite(), "a value that is not a number reached the Liberty writer");
    if x == 0.0 {
        return "0".into();
    }
    let digits = 6 - 1 - x.abs().log10().floor() as i32;
    let text = format!("{:.*}", digits.max(0) as usize, x);
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

fn table(out: &mut String, indent: &str, name: &str, template: &str, t: &Table) {
    assert!(shape(t).is_none(), "a table without its values reached the Liberty writer");
    writeln!(out, "{indent}{name} ({template}) {{").unwrap();
    writeln!(out, "{indent}  index_1 (\"{}\");", list(&t.slews)).unwrap();
    writeln!(out, "{indent}  index_2 (\"{}\");", list(&t.loads)).unwrap();
    writeln!(out, "{indent}  values ( \\").unwrap();
    for (i, row) in t.values.iter().enumerate() {
        let end = if i + 1 == t.values.len() { " \\" } else { ", \\" };
        writeln!(out, "{indent}    \"{}\"{end}", list(row)).unwrap();
    }
    writeln!(out, "{indent}  );").unwrap();
    writeln!(out, "{indent}}}").unwrap();
}

fn table_1d(out: &mut String, indent: &str, name: &str, template: &str, index: &[f64], values: &[f64]) {
    assert!(!index.is_empty() && index.len() == values.len(), "a table without its values reached the Liberty writer");
    writeln!(out, "{indent}{name} ({template}) {{").unwrap();
    writeln!(out, "{indent}  index_1 (\"{}\");", list(index)).unwrap();
    writeln!(out, "{indent}  values (\"{}\");", list(values)).unwrap();
    writeln!(out, "{indent}}}").unwrap();
}

/// What is wrong with a table's shape, if anything.
fn shape(t: &Table) -> Option<String> {
    if t.slews.is_empty() || t.loads.is_empty() {
        return Some("has an empty index".into());
    }
    if t.values.len() != t.slews.len() || t.values.iter().any(|row| row.len() != t.loads.len()) {
        return Some(format!("does not hold {} by {} values", t.slews.len(), t.loads.len()));
    }
    None
}

/// The flop's two-dimensional tables by name.
fn flop_tables(f: &FlopTables) -> [(&'static str, &Table); 10] {
    [
        ("clock_to_q_rise", &f.clock_to_q_rise),
        ("clock_to_q_fall", &f.clock_to_q_fall),
        ("q_rise_transition", &f.q_rise_transition),
        ("q_fall_transition", &f.q_fall_transition),
        ("q_rise_power", &f.q_rise_power),
        ("q_fall_power", &f.q_fall_power),
        ("setup_rise", &f.setup_rise),
        ("setup_fall", &f.setup_fall),
        ("hold_rise", &f.hold_rise),
        ("hold_fall", &f.hold_fall),
    ]
}

/// A pin's energy by name, as (index, rise, fall).
type PinEnergy<'a> = (&'static str, &'a [f64], &'a [f64], &'a [f64]);

fn flop_energies(f: &FlopTables) -> [PinEnergy<'_>; 2] {
    [
        ("clock energy", &f.clock_slews, &f.clock_rise_power, &f.clock_fall_power),
        ("data energy", &f.data_slews, &f.data_rise_power, &f.data_fall_power),
    ]
}

/// The CK slew of the least pulse widths, the smallest of the delay tables'.
fn pulse_slew(f: &FlopTables) -> f64 {
    *f.clock_to_q_rise.slews.first().expect("a table without its values reached the Liberty writer")
}

/// The first value of a cell that is not a finite number, or the first
/// table or pin capacitance that is missing, named, so that a failed
/// measurement never reaches the Liberty as a zero.
pub fn not_finite(c: &Characterised) -> Option<String> {
    let named = |what: String| format!("cell {} corner {} {what}", c.cell, c.corner.name);
    if let Some(spec) = find(c.cell) {
        if let Some(pin) = spec.inputs.iter().find(|pin| !c.capacitance.iter().any(|p| p.pin == **pin)) {
            return Some(named(format!("pin {pin} has no capacitance")));
        }
        match (&spec.flop, &c.flop) {
            (Some(_), None) => return Some(named("is a flop without flop tables".into())),
            (None, Some(_)) => return Some(named("has flop tables but is no flop".into())),
            _ => {}
        }
    }
    let mut values: Vec<(String, f64)> = Vec::new();
    for (state, power) in &c.leakage {
        values.push((format!("leakage {state}"), *power));
    }
    for p in &c.capacitance {
        values.push((format!("pin {} capacitance", p.pin), p.rise));
        values.push((format!("pin {} capacitance", p.pin), p.fall));
    }
    for a in &c.arcs {
        for (name, t) in [
            ("cell_rise", &a.cell_rise),
            ("cell_fall", &a.cell_fall),
            ("rise_transition", &a.rise_transition),
            ("fall_transition", &a.fall_transition),
            ("rise_power", &a.rise_power),
            ("fall_power", &a.fall_power),
        ] {
            for v in t.values.iter().flatten() {
                values.push((format!("arc {}->{} {name}", a.arc.from, a.output), *v));
            }
        }
    }
    if let Some(f) = &c.flop {
        for (name, t) in flop_tables(f) {
            if let Some(why) = shape(t) {
                return Some(named(format!("flop {name} {why}")));
            }
            for v in t.slews.iter().chain(&t.loads).chain(t.values.iter().flatten()) {
                values.push((format!("flop {name}"), *v));
            }
        }
        for (name, index, rise, fall) in flop_energies(f) {
            if index.is_empty() || rise.len() != index.len() || fall.len() != index.len() {
                return Some(named(format!("flop {name} does not hold one rise and one fall value per slew")));
            }
            for v in index.iter().chain(rise).chain(fall) {
                values.push((format!("flop {name}"), *v));
            }
        }
        values.push(("flop min_pulse_high".into(), f.min_pulse_high));
        values.push(("flop min_pulse_low".into(), f.min_pulse_low));
    }
    values
        .into_iter()
        .find(|(_, v)| !v.is_finite())
        .map(|(what, v)| named(format!("{what} is {v}")))
}

/// One Liberty library for one corner. `areas` gives each cell's area in um2.
pub fn library(corner: &Corner, cells: &[Characterised], areas: &[(String, f64)]) -> String {
    let mut o = String::new();
    let name = format!("alrow__{}", corner.name);
    writeln!(o, "library ({name}) {{").unwrap();
    for line in [
        "delay_model : table_lookup;",
        "in_place_swap_mode : match_footprint;",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1uA\";",
        "pulling_resistance_unit : \"1kohm\";",
        "leakage_power_unit : \"1pW\";",
        "capacitive_load_unit (1, ff);",
    ] {
        writeln!(o, "  {line}").unwrap();
    }
    writeln!(o, "  nom_process : {};", number(corner.process)).unwrap();
    writeln!(o, "  nom_voltage : {};", number(corner.vdd)).unwrap();
    writeln!(o, "  nom_temperature : {};", number(corner.temp)).unwrap();
    writeln!(o, "  operating_conditions ({}) {{", corner.name).unwrap();
    writeln!(o, "    process : {};", number(corner.process)).unwrap();
    writeln!(o, "    voltage : {};", number(corner.vdd)).unwrap();
    writeln!(o, "    temperature : {};", number(corner.temp)).unwrap();
    writeln!(o, "  }}").unwrap();
    writeln!(o, "  default_operating_conditions : {};", corner.name).unwrap();
    let pct = |x: f64| number(x * 100.0);
    for edge in ["rise", "fall"] {
        writeln!(o, "  input_threshold_pct_{edge} : {};", pct(DELAY_SHARE)).unwrap();
        writeln!(o, "  output_threshold_pct_{edge} : {};", pct(DELAY_SHARE)).unwrap();
        writeln!(o, "  slew_lower_threshold_pct_{edge} : {};", pct(SLEW_LOW)).unwrap();
        writeln!(o, "  slew_upper_threshold_pct_{edge} : {};", pct(SLEW_HIGH)).unwrap();
    }
    writeln!(o, "  slew_derate_from_library : 1;").unwrap();
    writeln!(o, "  default_cell_leakage_power : 0;").unwrap();
    writeln!(o, "  default_fanout_load : 1;").unwrap();
    writeln!(o, "  default_inout_pin_cap : 0;").unwrap();
    writeln!(o, "  default_input_pin_cap : 0;").unwrap();
    writeln!(o, "  default_output_pin_cap : 0;").unwrap();
    writeln!(o, "  default_leakage_power_density : 0;").unwrap();
    for (rail, volts) in [("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)] {
        writeln!(o, "  voltage_map ({rail}, {});", number(volts)).unwrap();
    }

    // one template per distinct grid
    let mut templates: Vec<(Vec<f64>, Vec<f64>)> = Vec::new();
    let mut constraints: Vec<(Vec<f64>, Vec<f64>)> = Vec::new();
    let mut pulses: Vec<f64> = Vec::new();
    let mut energies: Vec<Vec<f64>> = Vec::new();
    for c in cells {
        for a in &c.arcs {
            let key = (a.cell_rise.slews.clone(), a.cell_rise.loads.clone());
            if !templates.contains(&key) {
                templates.push(key);
            }
        }
        if let Some(f) = &c.flop {
            for (name, t) in flop_tables(f) {
                let key = (t.slews.clone(), t.loads.clone());
                let grids = if name.starts_with("setup") || name.starts_with("hold") { &mut constraints } else { &mut templates };
                if !grids.contains(&key) {
                    grids.push(key);
                }
            }
            if !pulses.contains(&pulse_slew(f)) {
                pulses.push(pulse_slew(f));
            }
            for (_, index, _, _) in flop_energies(f) {
                if !energies.iter().any(|e| e == index) {
                    energies.push(index.to_vec());
                }
            }
        }
    }
    for (k, (slews, loads)) in templates.iter().enumerate() {
        for kind in ["lu_table_template", "power_lut_template"] {
            let prefix = if kind == "lu_table_template" { "delay" } else { "energy" };
            // OpenSTA's power tables take only input_transition_time on this axis
            let slew_axis = if kind == "lu_table_template" { "input_net_transition" } else { "input_transition_time" };
            writeln!(o, "  {kind} ({prefix}_{k}) {{").unwrap();
            writeln!(o, "    variable_1 : {slew_axis};").unwrap();
            writeln!(o, "    variable_2 : total_output_net_capacitance;").unwrap();
            writeln!(o, "    index_1 (\"{}\");", list(slews)).unwrap();
            writeln!(o, "    index_2 (\"{}\");", list(loads)).unwrap();
            writeln!(o, "  }}").unwrap();
        }
    }
    for (k, (constrained, related)) in constraints.iter().enumerate() {
        writeln!(o, "  lu_table_template (constraint_{k}) {{").unwrap();
        writeln!(o, "    variable_1 : constrained_pin_transition;").unwrap();
        writeln!(o, "    variable_2 : related_pin_transition;").unwrap();
        writeln!(o, "    index_1 (\"{}\");", list(constrained)).unwrap();
        writeln!(o, "    index_2 (\"{}\");", list(related)).unwrap();
        writeln!(o, "  }}").unwrap();
    }
    for (k, slew) in pulses.iter().enumerate() {
        writeln!(o, "  lu_table_template (pulse_{k}) {{").unwrap();
        writeln!(o, "    variable_1 : related_pin_transition;").unwrap();
        writeln!(o, "    index_1 (\"{}\");", number(*slew)).unwrap();
        writeln!(o, "  }}").unwrap();
    }
    for (k, slews) in energies.iter().enumerate() {
        writeln!(o, "  power_lut_template (pin_energy_{k}) {{").unwrap();
        writeln!(o, "    variable_1 : input_transition_time;").unwrap();
        writeln!(o, "    index_1 (\"{}\");", list(slews)).unwrap();
        writeln!(o, "  }}").unwrap();
    }
    let template_of = |t: &Table| {
        templates
            .iter()
            .position(|(s, l)| *s == t.slews && *l == t.loads)
            .expect("template listed")
    };
    let constraint_of = |t: &Table| {
        constraints
            .iter()
            .position(|(s, l)| *s == t.slews && *l == t.loads)
            .expect("template listed")
    };
    let pulse_of = |f: &FlopTables| pulses.iter().position(|s| *s == pulse_slew(f)).expect("template listed");
    let energy_of = |index: &[f64]| energies.iter().position(|e| e == index).expect("template listed");

    for c in cells {
        let spec: &CellSpec = find(c.cell).expect("described cell");
        let area = areas.iter().find(|(n, _)| n == c.cell).map(|(_, a)| *a).unwrap_or(0.0);
        writeln!(o, "  cell ({}) {{", c.cell).unwrap();
        writeln!(o, "    area : {};", number(area)).unwrap();
        writeln!(o, "    cell_leakage_power : {};", number(worst_leakage(&c.leakage))).unwrap();
        for (state, power) in &c.leakage {
            writeln!(o, "    leakage_power () {{").unwrap();
            if !state.is_empty() {
                writeln!(o, "      when : \"{state}\";").unwrap();
            }
            writeln!(o, "      value : {};", number(*power)).unwrap();
            writeln!(o, "      related_pg_pin : VPWR;").unwrap();
            writeln!(o, "    }}").unwrap();
        }
        for (pin, kind) in [("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")] {
            writeln!(o, "    pg_pin ({pin}) {{").unwrap();
            writeln!(o, "      pg_type : {kind};").unwrap();
            writeln!(o, "      voltage_name : {pin};").unwrap();
            writeln!(o, "    }}").unwrap();
        }
        let flop = c.flop.as_ref().map(|f| (spec.flop.as_ref().expect("flop tables for a flop"), f));
        if let Some((ff, _)) = flop {
            writeln!(o, "    ff ({}, {}) {{", ff.state.0, ff.state.1).unwrap();
            writeln!(o, "      next_state : \"{}\";", ff.next_state).unwrap();
            writeln!(o, "      clocked_on : \"{}\";", ff.clocked_on).unwrap();
            writeln!(o, "    }}").unwrap();
        }
        for pin in spec.inputs {
            let cap = c.capacitance.iter().find(|p| p.pin == *pin);
            let (rise, fall) = cap.map(|p| (p.rise, p.fall)).unwrap_or((0.0, 0.0));
            writeln!(o, "    pin ({pin}) {{").unwrap();
            writeln!(o, "      direction : input;").unwrap();
            if flop.is_some_and(|(ff, _)| ff.clocked_on == *pin) {
                writeln!(o, "      clock : true;").unwrap();
            }
            writeln!(o, "      capacitance : {};", number((rise + fall) / 2.0)).unwrap();
            writeln!(o, "      rise_capacitance : {};", number(rise)).unwrap();
            writeln!(o, "      fall_capacitance : {};", number(fall)).unwrap();
            writeln!(o, "      related_power_pin : VPWR;").unwrap();
            writeln!(o, "      related_ground_pin : VGND;").unwrap();
            if let Some((ff, f)) = flop {
                if ff.clocked_on == *pin {
                    clock_pin(&mut o, ff.clocked_on, f, pulse_of(f), energy_of(&f.clock_slews));
                } else if ff.next_state == *pin {
                    data_pin(&mut o, ff.clocked_on, f, constraint_of, energy_of(&f.data_slews));
                }
            }
            writeln!(o, "    }}").unwrap();
        }
        for out in spec.outputs {
            writeln!(o, "    pin ({}) {{", out.name).unwrap();
            writeln!(o, "      direction : output;").unwrap();
            writeln!(o, "      function : \"{}\";", out.function).unwrap();
            writeln!(o, "      related_power_pin : VPWR;").unwrap();
            writeln!(o, "      related_ground_pin : VGND;").unwrap();
            let arcs: Vec<_> = c.arcs.iter().filter(|a| a.output == out.name).collect();
            if let Some(a) = arcs.first() {
                writeln!(o, "      max_capacitance : {};", number(*a.cell_rise.loads.last().unwrap())).unwrap();
            }
            if let Some((ff, f)) = flop {
                assert_eq!(out.function, ff.state.0, "{}: a flop output other than the stored state", c.cell);
                output_pin(&mut o, ff.clocked_on, f, template_of);
            }
            for a in &arcs {
                let k = template_of(&a.cell_rise);
                writeln!(o, "      timing () {{").unwrap();
                writeln!(o, "        related_pin : \"{}\";", a.arc.from).unwrap();
                writeln!(o, "        timing_sense : {};", a.arc.sense.liberty()).unwrap();
                writeln!(o, "        timing_type : combinational;").unwrap();
                let t = format!("delay_{k}");
                table(&mut o, "        ", "cell_rise", &t, &a.cell_rise);
                table(&mut o, "        ", "rise_transition", &t, &a.rise_transition);
                table(&mut o, "        ", "cell_fall", &t, &a.cell_fall);
                table(&mut o, "        ", "fall_transition", &t, &a.fall_transition);
                writeln!(o, "      }}").unwrap();
                writeln!(o, "      internal_power () {{").unwrap();
                writeln!(o, "        related_pin : \"{}\";", a.arc.from).unwrap();
                writeln!(o, "        related_pg_pin : VPWR;").unwrap();
                let e = format!("energy_{k}");
                table(&mut o, "        ", "rise_power", &e, &a.rise_power);
                table(&mut o, "        ", "fall_power", &e, &a.fall_power);
                writeln!(o, "      }}").unwrap();
            }
            writeln!(o, "    }}").unwrap();
        }
        writeln!(o, "  }}").unwrap();
    }
    writeln!(o, "}}").unwrap();
    o
}

// The flop's pin groups. Every edge named here is the rising edge of the
// clock, which is the only flop that `Flop` describes.

fn clock_pin(o: &mut String, clock: &str, f: &FlopTables, pulse: usize, energy: usize) {
    writeln!(o, "      timing () {{").unwrap();
    writeln!(o, "        related_pin : \"{clock}\";").unwrap();
    writeln!(o, "        timing_type : min_pulse_width;").unwrap();
    let slew = [pulse_slew(f)];
    table_1d(o, "        ", "rise_constraint", &format!("pulse_{pulse}"), &slew, &[f.min_pulse_high]);
    table_1d(o, "        ", "fall_constraint", &format!("pulse_{pulse}"), &slew, &[f.min_pulse_low]);
    writeln!(o, "      }}").unwrap();
    writeln!(o, "      internal_power () {{").unwrap();
    writeln!(o, "        related_pg_pin : VPWR;").unwrap();
    let e = format!("pin_energy_{energy}");
    table_1d(o, "        ", "rise_power", &e, &f.clock_slews, &f.clock_rise_power);
    table_1d(o, "        ", "fall_power", &e, &f.clock_slews, &f.clock_fall_power);
    writeln!(o, "      }}").unwrap();
}

fn data_pin(o: &mut String, clock: &str, f: &FlopTables, constraint_of: impl Fn(&Table) -> usize, energy: usize) {
    // the bench drives D with CK low, so its energy is stated for CK low
    writeln!(o, "      internal_power () {{").unwrap();
    writeln!(o, "        when : \"!{clock}\";").unwrap();
    writeln!(o, "        related_pg_pin : VPWR;").unwrap();
    let e = format!("pin_energy_{energy}");
    table_1d(o, "        ", "rise_power", &e, &f.data_slews, &f.data_rise_power);
    table_1d(o, "        ", "fall_power", &e, &f.data_slews, &f.data_fall_power);
    writeln!(o, "      }}").unwrap();
    for (kind, rise, fall) in [
        ("setup_rising", &f.setup_rise, &f.setup_fall),
        ("hold_rising", &f.hold_rise, &f.hold_fall),
    ] {
        writeln!(o, "      timing () {{").unwrap();
        writeln!(o, "        related_pin : \"{clock}\";").unwrap();
        writeln!(o, "        timing_type : {kind};").unwrap();
        table(o, "        ", "rise_constraint", &format!("constraint_{}", constraint_of(rise)), rise);
        table(o, "        ", "fall_constraint", &format!("constraint_{}", constraint_of(fall)), fall);
        writeln!(o, "      }}").unwrap();
    }
}

fn output_pin(o: &mut String, clock: &str, f: &FlopTables, template_of: impl Fn(&Table) -> usize) {
    writeln!(o, "      max_capacitance : {};", number(*f.clock_to_q_rise.loads.last().expect("a load index"))).unwrap();
    writeln!(o, "      timing () {{").unwrap();
    writeln!(o, "        related_pin : \"{clock}\";").unwrap();
    writeln!(o, "        timing_sense : non_unate;").unwrap();
    writeln!(o, "        timing_type : rising_edge;").unwrap();
    for (name, t) in [
        ("cell_rise", &f.clock_to_q_rise),
        ("rise_transition", &f.q_rise_transition),
        ("cell_fall", &f.clock_to_q_fall),
        ("fall_transition", &f.q_fall_transition),
    ] {
        table(o, "        ", name, &format!("delay_{}", template_of(t)), t);
    }
    writeln!(o, "      }}").unwrap();
    writeln!(o, "      internal_power () {{").unwrap();
    writeln!(o, "        related_pin : \"{clock}\";").unwrap();
    writeln!(o, "        related_pg_pin : VPWR;").unwrap();
    table(o, "        ", "rise_power", &format!("energy_{}", template_of(&f.q_rise_power)), &f.q_rise_power);
    table(o, "        ", "fall_power", &format!("energy_{}", template_of(&f.q_fall_power)), &f.q_fall_power);
    writeln!(o, "      }}").unwrap();
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    #[test]
    fn numbers_keep_six_digits() {
        assert_eq!(number(0.5), "0.5");
        assert_eq!(number(12345.678), "12345.7");
        assert_eq!(number(0.000123456789), "0.000123457");
        assert_eq!(number(-40.0), "-40");
        assert_eq!(number(25.0), "25");
        assert_eq!(number(0.0), "0");
    }

    fn tie(leakage: f64) -> Characterised {
        Characterised {
            cell: "alrow__tiehi_1",
            corner: crate::corner::find("ff_085C_0v50").unwrap().clone(),
            arcs: Vec::new(),
            capacitance: Vec::new(),
            leakage: vec![(String::new(), leakage)],
            flop: None,
        }
    }

    #[test]
    fn a_value_that_is_not_a_number_is_named() {
        assert_eq!(not_finite(&tie(0.0)), None);
        assert_eq!(not_finite(&tie(-0.0)), None);
        let text = not_finite(&tie(f64::NAN)).expect("NaN must be found");
        assert!(text.contains("alrow__tiehi_1") && text.contains("ff_085C_0v50") && text.contains("leakage"), "{text}");
        assert!(not_finite(&tie(f64::INFINITY)).is_some());
    }

    #[test]
    #[should_panic(expected = "not a number")]
    fn the_writer_never_prints_nan_as_zero() {
        number(f64::NAN);
    }

    // tables whose entries differ by row, column and table
    pub(crate) fn grid(slews: &[f64], loads: &[f64], base: f64) -> Table {
        let values = (0..slews.len())
            .map(|i| (0..loads.len()).map(|j| base + 0.1 * i as f64 + 0.01 * j as f64).collect())
            .collect();
        Table::new(slews.to_vec(), loads.to_vec(), values)
    }

    pub(crate) fn combinational(cell: &'static str, slews: &[f64], loads: &[f64], base: f64) -> Characterised {
        let spec = find(cell).unwrap();
        let output = &spec.outputs[0];
        let arcs = output
            .arcs
            .iter()
            .enumerate()
            .map(|(k, arc)| {
                let at = base + 10.0 * k as f64;
                crate::measure::ArcTables {
                    output: output.name,
                    arc: arc.clone(),
                    cell_rise: grid(slews, loads, at + 1.0),
                    cell_fall: grid(slews, loads, at + 2.0),
                    rise_transition: grid(slews, loads, at + 3.0),
                    fall_transition: grid(slews, loads, at + 4.0),
                    rise_power: grid(slews, loads, at + 5.0),
                    fall_power: grid(slews, loads, at + 6.0),
                }
            })
            .collect();
        let capacitance = spec
            .inputs
            .iter()
            .enumerate()
            .map(|(k, pin)| crate::measure::PinCapacitance { pin, rise: 0.5 + k as f64, fall: 0.25 + k as f64 })
            .collect();
        let leakage = spec
            .states()
            .iter()
            .enumerate()
            .map(|(k, state)| (crate::library::when(state), base + k as f64 / 3.0))
            .collect();
        Characterised {
            cell,
            corner: crate::corner::find("tt_025C_0v50").unwrap().clone(),
            arcs,
            capacitance,
            leakage,
            flop: None,
        }
    }

    fn combinational_library() -> String {
        let corner = crate::corner::find("tt_025C_0v50").unwrap();
        let cells = [
            combinational("alrow__inv_1", &[0.5, 5.0], &[1.0, 4.0], 100.0),
            combinational("alrow__nand2_1", &[0.5, 5.0, 50.0], &[1.0, 4.0], 200.0),
            combinational("alrow__inv_1", &[0.5, 5.0], &[1.0, 4.0], 300.0),
            tie(2.5),
        ];
        let areas = [("alrow__inv_1".to_string(), 5.6304), ("alrow__nand2_1".to_string(), 7.5072)];
        library(corner, &cells, &areas)
    }

    /// The writer's output for combinational cells must not change. Set
    /// ALROW_WRITE_CASES to write the case again, which fails the run so
    /// that a rewritten case never passes unseen.
    #[test]
    fn combinational_cells_are_written_as_before() {
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases/char/liberty_combinational.lib");
        let head = "/* Generated by `ALROW_WRITE_CASES=1 cargo test -p char --lib combinational_cells_are_written_as_before`; do not edit. */\n";
        let text = combinational_library();
        if std::env::var_os("ALROW_WRITE_CASES").is_some() {
            std::fs::write(path, format!("{head}{text}")).unwrap();
            panic!("wrote {path}; run again without ALROW_WRITE_CASES");
        }
        let case = std::fs::read_to_string(path).expect("the committed case");
        let case = case.strip_prefix(head).expect("the case's generator line");
        assert!(case == text, "the writer's output differs from {path}");
    }

    /// A flop whose every table differs from the others, with Q tables on
    /// the `q` grid (CK slew, load) and constraints on the `constraint` grid
    /// (D slew, CK slew).
    pub(crate) fn flop(q: (&[f64], &[f64]), constraint: (&[f64], &[f64])) -> Characterised {
        let states = ["!CK&!D&!IQ", "CK&!D&!IQ", "!CK&D&!IQ", "CK&D&!IQ", "!CK&!D&IQ", "CK&!D&IQ", "!CK&D&IQ", "CK&D&IQ"];
        Characterised {
            cell: "alrow__dfxtp_1",
            corner: crate::corner::find("tt_025C_0v50").unwrap().clone(),
            arcs: Vec::new(),
            capacitance: vec![
                crate::measure::PinCapacitance { pin: "CK", rise: 0.8, fall: 0.6 },
                crate::measure::PinCapacitance { pin: "D", rise: 0.3, fall: 0.5 },
            ],
            leakage: states.iter().enumerate().map(|(k, s)| (s.to_string(), 40.0 + k as f64)).collect(),
            flop: Some(FlopTables {
                clock_to_q_rise: grid(q.0, q.1, 1.0),
                clock_to_q_fall: grid(q.0, q.1, 2.0),
                q_rise_transition: grid(q.0, q.1, 3.0),
                q_fall_transition: grid(q.0, q.1, 4.0),
                q_rise_power: grid(q.0, q.1, 5.0),
                q_fall_power: grid(q.0, q.1, 6.0),
                setup_rise: grid(constraint.0, constraint.1, 7.0),
                setup_fall: grid(constraint.0, constraint.1, 8.0),
                hold_rise: grid(constraint.0, constraint.1, -9.0),
                hold_fall: grid(constraint.0, constraint.1, 0.3),
                min_pulse_high: 12.5,
                min_pulse_low: 13.5,
                clock_slews: vec![0.5, 5.0],
                clock_rise_power: vec![0.7, 0.8],
                clock_fall_power: vec![0.9, 1.2],
                data_slews: vec![0.5, 50.0],
                data_rise_power: vec![0.3, 0.4],
                data_fall_power: vec![0.5, 0.6],
            }),
        }
    }

    fn small_flop() -> Characterised {
        flop((&[0.5, 5.0], &[1.0, 4.0]), (&[0.5, 50.0], &[0.5, 5.0]))
    }

    fn flop_library(f: Characterised) -> String {
        let corner = crate::corner::find("tt_025C_0v50").unwrap();
        let cells = [combinational("alrow__inv_1", &[0.5, 5.0], &[1.0, 4.0], 100.0), f];
        let areas = [("alrow__inv_1".to_string(), 5.6304), ("alrow__dfxtp_1".to_string(), 30.0)];
        library(corner, &cells, &areas)
    }

    /// The group that starts with `header`, to its closing brace.
    fn group<'a>(text: &'a str, header: &str) -> &'a str {
        let start = text.find(header).unwrap_or_else(|| panic!("no {header} in\n{text}"));
        let mut depth = 0;
        for (k, ch) in text[start..].char_indices() {
            match ch {
                '{' => depth += 1,
                '}' if depth == 1 => return &text[start..start + k + 1],
                '}' => depth -= 1,
                _ => {}
            }
        }
        panic!("{header} is not closed");
    }

    /// A two-dimensional table as the writer must print it, at 8 spaces.
    fn expected(head: &str, index_1: &str, index_2: &str, rows: [&str; 2]) -> String {
        format!(
            "        {head} {{\n          index_1 (\"{index_1}\");\n          index_2 (\"{index_2}\");\n          values ( \\\n            \"{}\", \\\n            \"{}\" \\\n          );\n        }}\n",
            rows[0], rows[1]
        )
    }

    fn contains(text: &str, part: &str) {
        assert!(text.contains(part), "missing\n{part}\nin\n{text}");
    }

    #[test]
    fn flop_cell_has_its_state_pins_and_leakage() {
        let text = flop_library(small_flop());
        let cell = group(&text, "cell (alrow__dfxtp_1) {");
        contains(cell, "    ff (IQ, IQN) {\n      next_state : \"D\";\n      clocked_on : \"CK\";\n    }\n");
        contains(cell, "    cell_leakage_power : 47;\n");
        contains(cell, "      when : \"!CK&!D&!IQ\";\n      value : 40;\n");
        contains(cell, "      when : \"CK&D&IQ\";\n      value : 47;\n");
        let q = group(cell, "pin (Q) {");
        contains(q, "      function : \"IQ\";\n");
        contains(q, "      max_capacitance : 4;\n");
        assert!(!group(cell, "pin (D) {").contains("clock"));
    }

    #[test]
    fn clock_pin_has_pulse_widths_and_energy_over_its_slew() {
        let text = flop_library(small_flop());
        let ck = group(group(&text, "cell (alrow__dfxtp_1) {"), "pin (CK) {");
        contains(ck, "      direction : input;\n      clock : true;\n      capacitance : 0.7;\n      rise_capacitance : 0.8;\n      fall_capacitance : 0.6;\n");
        let pulse = group(ck, "timing () {");
        contains(pulse, "        related_pin : \"CK\";\n        timing_type : min_pulse_width;\n");
        contains(pulse, "        rise_constraint (pulse_0) {\n          index_1 (\"0.5\");\n          values (\"12.5\");\n        }\n");
        contains(pulse, "        fall_constraint (pulse_0) {\n          index_1 (\"0.5\");\n          values (\"13.5\");\n        }\n");
        let power = group(ck, "internal_power () {");
        assert!(!power.contains("when") && !power.contains("related_pin"), "{power}");
        contains(power, "        rise_power (pin_energy_0) {\n          index_1 (\"0.5, 5\");\n          values (\"0.7, 0.8\");\n        }\n");
        contains(power, "        fall_power (pin_energy_0) {\n          index_1 (\"0.5, 5\");\n          values (\"0.9, 1.2\");\n        }\n");
    }

    #[test]
    fn data_pin_has_setup_hold_and_energy_with_clock_low() {
        let text = flop_library(small_flop());
        let d = group(group(&text, "cell (alrow__dfxtp_1) {"), "pin (D) {");
        contains(d, "      capacitance : 0.4;\n      rise_capacitance : 0.3;\n      fall_capacitance : 0.5;\n");
        let power = group(d, "internal_power () {");
        contains(power, "        when : \"!CK\";\n");
        contains(power, "        rise_power (pin_energy_1) {\n          index_1 (\"0.5, 50\");\n          values (\"0.3, 0.4\");\n        }\n");
        contains(power, "        fall_power (pin_energy_1) {\n          index_1 (\"0.5, 50\");\n          values (\"0.5, 0.6\");\n        }\n");
        let setup = &d[d.find("timing_type : setup_rising").expect("setup")..];
        let setup = &setup[..setup.find("timing () {").unwrap_or(setup.len())];
        contains(setup, &expected("rise_constraint (constraint_0)", "0.5, 50", "0.5, 5", ["7, 7.01", "7.1, 7.11"]));
        contains(setup, &expected("fall_constraint (constraint_0)", "0.5, 50", "0.5, 5", ["8, 8.01", "8.1, 8.11"]));
        let hold = &d[d.find("timing_type : hold_rising").expect("hold")..];
        contains(hold, &expected("rise_constraint (constraint_0)", "0.5, 50", "0.5, 5", ["-9, -8.99", "-8.9, -8.89"]));
        contains(hold, &expected("fall_constraint (constraint_0)", "0.5, 50", "0.5, 5", ["0.3, 0.31", "0.4, 0.41"]));
        assert_eq!(d.matches("related_pin : \"CK\";").count(), 2);
    }

    #[test]
    fn output_pin_has_the_clock_edge_and_its_energy() {
        let text = flop_library(small_flop());
        let q = group(group(&text, "cell (alrow__dfxtp_1) {"), "pin (Q) {");
        let timing = group(q, "timing () {");
        contains(timing, "        related_pin : \"CK\";\n        timing_sense : non_unate;\n        timing_type : rising_edge;\n");
        contains(timing, &expected("cell_rise (delay_0)", "0.5, 5", "1, 4", ["1, 1.01", "1.1, 1.11"]));
        contains(timing, &expected("cell_fall (delay_0)", "0.5, 5", "1, 4", ["2, 2.01", "2.1, 2.11"]));
        contains(timing, &expected("rise_transition (delay_0)", "0.5, 5", "1, 4", ["3, 3.01", "3.1, 3.11"]));
        contains(timing, &expected("fall_transition (delay_0)", "0.5, 5", "1, 4", ["4, 4.01", "4.1, 4.11"]));
        let power = group(q, "internal_power () {");
        contains(power, "        related_pin : \"CK\";\n");
        contains(power, &expected("rise_power (energy_0)", "0.5, 5", "1, 4", ["5, 5.01", "5.1, 5.11"]));
        contains(power, &expected("fall_power (energy_0)", "0.5, 5", "1, 4", ["6, 6.01", "6.1, 6.11"]));
    }

    #[test]
    fn flop_templates_are_shared_or_added() {
        let text = flop_library(small_flop());
        // the inverter's grid is the flop's Q grid
        assert_eq!(text.matches("lu_table_template (delay_").count(), 1);
        assert_eq!(text.matches("power_lut_template (energy_").count(), 1);
        contains(&text, "  lu_table_template (constraint_0) {\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n    index_1 (\"0.5, 50\");\n    index_2 (\"0.5, 5\");\n  }\n");
        contains(&text, "  lu_table_template (pulse_0) {\n    variable_1 : related_pin_transition;\n    index_1 (\"0.5\");\n  }\n");
        contains(&text, "  power_lut_template (pin_energy_0) {\n    variable_1 : input_transition_time;\n    index_1 (\"0.5, 5\");\n  }\n");
        contains(&text, "  power_lut_template (pin_energy_1) {\n    variable_1 : input_transition_time;\n    index_1 (\"0.5, 50\");\n  }\n");

        // a Q grid of its own gets a template of its own
        let apart = flop_library(flop((&[0.5, 50.0], &[1.0, 4.0]), (&[0.5, 50.0], &[0.5, 5.0])));
        assert_eq!(apart.matches("lu_table_template (delay_").count(), 2);
        contains(group(&apart, "pin (Q) {"), "        cell_rise (delay_1) {\n          index_1 (\"0.5, 50\");\n");
        contains(&apart, "  lu_table_template (pulse_0) {\n    variable_1 : related_pin_transition;\n    index_1 (\"0.5\");\n");
    }

    #[test]
    fn missing_or_garbled_flop_figures_are_named() {
        assert_eq!(not_finite(&small_flop()), None);
        let broken = |change: fn(&mut FlopTables)| {
            let mut c = small_flop();
            change(c.flop.as_mut().unwrap());
            not_finite(&c).expect("the fault must be found")
        };
        let text = broken(|f| f.setup_fall = Table::new(Vec::new(), Vec::new(), Vec::new()));
        assert!(text.contains("alrow__dfxtp_1") && text.contains("setup_fall") && text.contains("empty"), "{text}");
        let text = broken(|f| f.hold_rise.values[1].pop().map(|_| ()).unwrap());
        assert!(text.contains("hold_rise does not hold 2 by 2"), "{text}");
        let text = broken(|f| f.clock_to_q_fall.values[0][1] = f64::NAN);
        assert!(text.contains("clock_to_q_fall is NaN"), "{text}");
        let text = broken(|f| f.q_rise_power.loads[1] = f64::INFINITY);
        assert!(text.contains("q_rise_power is inf"), "{text}");
        let text = broken(|f| f.min_pulse_low = f64::NAN);
        assert!(text.contains("min_pulse_low is NaN"), "{text}");
        let text = broken(|f| f.data_fall_power.clear());
        assert!(text.contains("data energy"), "{text}");
        let text = broken(|f| f.clock_rise_power[0] = f64::NEG_INFINITY);
        assert!(text.contains("clock energy is -inf"), "{text}");

        let mut c = small_flop();
        c.capacitance.retain(|p| p.pin != "CK");
        assert!(not_finite(&c).unwrap().contains("pin CK has no capacitance"));
        let mut c = small_flop();
        c.flop = None;
        assert!(not_finite(&c).unwrap().contains("a flop without flop tables"));
        let mut c = combinational("alrow__inv_1", &[0.5, 5.0], &[1.0, 4.0], 100.0);
        c.flop = small_flop().flop;
        assert!(not_finite(&c).unwrap().contains("flop tables but is no flop"));
        let mut c = combinational("alrow__nand2_1", &[0.5, 5.0], &[1.0, 4.0], 100.0);
        assert_eq!(not_finite(&c), None);
        c.capacitance.retain(|p| p.pin != "B");
        assert!(not_finite(&c).unwrap().contains("pin B has no capacitance"));
    }

    #[test]
    #[should_panic(expected = "without its values")]
    fn the_writer_never_prints_an_empty_flop_table() {
        let mut c = small_flop();
        c.flop.as_mut().unwrap().hold_fall = Table::new(vec![0.5], vec![0.5], Vec::new());
        flop_library(c);
    }
}
