use crate::corner::Corner;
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

/// The first value of a cell that is not a finite number, named, so that a
/// failed measurement never reaches the Liberty as a zero.
pub fn not_finite(c: &Characterised) -> Option<String> {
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
    values
        .into_iter()
        .find(|(_, v)| !v.is_finite())
        .map(|(what, v)| format!("cell {} corner {} {what} is {v}", c.cell, c.corner.name))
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
    for c in cells {
        for a in &c.arcs {
            let key = (a.cell_rise.slews.clone(), a.cell_rise.loads.clone());
            if !templates.contains(&key) {
                templates.push(key);
            }
        }
    }
    for (k, (slews, loads)) in templates.iter().enumerate() {
        for kind in ["lu_table_template", "power_lut_template"] {
            let prefix = if kind == "lu_table_template" { "delay" } else { "energy" };
            writeln!(o, "  {kind} ({prefix}_{k}) {{").unwrap();
            writeln!(o, "    variable_1 : input_net_transition;").unwrap();
            writeln!(o, "    variable_2 : total_output_net_capacitance;").unwrap();
            writeln!(o, "    index_1 (\"{}\");", list(slews)).unwrap();
            writeln!(o, "    index_2 (\"{}\");", list(loads)).unwrap();
            writeln!(o, "  }}").unwrap();
        }
    }
    let template_of = |t: &Table| {
        templates
            .iter()
            .position(|(s, l)| *s == t.slews && *l == t.loads)
            .expect("template listed")
    };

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
        for pin in spec.inputs {
            let cap = c.capacitance.iter().find(|p| p.pin == *pin);
            let (rise, fall) = cap.map(|p| (p.rise, p.fall)).unwrap_or((0.0, 0.0));
            writeln!(o, "    pin ({pin}) {{").unwrap();
            writeln!(o, "      direction : input;").unwrap();
            writeln!(o, "      capacitance : {};", number((rise + fall) / 2.0)).unwrap();
            writeln!(o, "      rise_capacitance : {};", number(rise)).unwrap();
            writeln!(o, "      fall_capacitance : {};", number(fall)).unwrap();
            writeln!(o, "      related_power_pin : VPWR;").unwrap();
            writeln!(o, "      related_ground_pin : VGND;").unwrap();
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

#[cfg(test)]
mod tests {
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
}
