use crate::flop::FlopTables;
use crate::liberty::number;
use crate::measure::Characterised;
use crate::table::Table;

/// The table point that the models' specify delays are read at: the middle
/// of each index of the typical corner.
pub fn point(c: &Characterised) -> Option<(usize, usize)> {
    let t = match &c.flop {
        Some(f) => &f.clock_to_q_rise,
        None => &c.arcs.first()?.cell_rise,
    };
    Some((t.slews.len() / 2, t.loads.len() / 2))
}

/// A table's middle entry with its two index values.
fn middle(t: &Table) -> Option<(f64, f64, f64)> {
    let (i, j) = (t.slews.len() / 2, t.loads.len() / 2);
    let value = *t.values.get(i)?.get(j)?;
    Some((*t.slews.get(i)?, *t.loads.get(j)?, value))
}

/// The model with its specify block replaced by one from the typical tables.
/// Every other line is kept as written.
pub fn fill(model: &str, c: &Characterised) -> Result<String, String> {
    let mut kept: Vec<&str> = Vec::new();
    let mut inside = false;
    for line in model.lines() {
        let word = line.trim();
        if word.starts_with("specify") {
            inside = true;
            continue;
        }
        if word.starts_with("endspecify") {
            inside = false;
            continue;
        }
        if !inside {
            kept.push(line);
        }
    }
    if inside {
        return Err(format!("{}: specify block without endspecify", c.cell));
    }
    let end = kept
        .iter()
        .rposition(|l| l.trim() == "endmodule")
        .ok_or_else(|| format!("{}: no endmodule", c.cell))?;

    let mut block = vec!["  specify".to_string()];
    if let Some(f) = &c.flop {
        block.extend(flop_lines(c, f)?);
    } else {
        let (i, j) = point(c).ok_or_else(|| format!("{}: no arcs", c.cell))?;
        let first = &c.arcs[0].cell_rise;
        block.push(format!(
            "    // written by alrow char from alrow__{}.lib at input slew {} ns and load {} fF",
            c.corner.name,
            number(first.slews[i]),
            number(first.loads[j])
        ));
        for a in &c.arcs {
            block.push(format!(
                "    ({} => {}) = ({:.3}, {:.3});",
                a.arc.from,
                a.output,
                a.cell_rise.at(i, j),
                a.cell_fall.at(i, j)
            ));
        }
    }
    block.push("  endspecify".to_string());

    let mut head: Vec<String> = kept[..end].iter().map(|s| s.to_string()).collect();
    while head.last().map(|l| l.trim().is_empty()).unwrap_or(false) {
        head.pop();
    }
    let mut out = head;
    out.push(String::new());
    out.extend(block);
    out.push(String::new());
    out.extend(kept[end..].iter().map(|s| s.to_string()));
    Ok(out.join("\n") + "\n")
}

/// A flop's clock to output path, setup and hold, and pulse widths.
/// Setup and hold are written as the Liberty has them, negative ones too,
/// because signoff holds each specify limit within its tables' range. A
/// simulator without negative timing checks takes a negative limit as 0,
/// so the block then says so.
fn flop_lines(c: &Characterised, f: &FlopTables) -> Result<Vec<String>, String> {
    let spec = crate::library::find(c.cell).ok_or_else(|| format!("{}: not a described cell", c.cell))?;
    let ff = spec.flop.as_ref().ok_or_else(|| format!("{}: flop tables for a cell that is no flop", c.cell))?;
    let output = spec.outputs.first().ok_or_else(|| format!("{}: no output", c.cell))?;
    let at = |name: &str, t: &Table| middle(t).ok_or_else(|| format!("{}: the flop's {name} table is empty", c.cell));

    let (clock_slew, load, rise) = at("clock_to_q_rise", &f.clock_to_q_rise)?;
    let (_, _, fall) = at("clock_to_q_fall", &f.clock_to_q_fall)?;
    let (data_slew, constraint_clock_slew, setup_rise) = at("setup_rise", &f.setup_rise)?;
    let (_, _, setup_fall) = at("setup_fall", &f.setup_fall)?;
    let (_, _, hold_rise) = at("hold_rise", &f.hold_rise)?;
    let (_, _, hold_fall) = at("hold_fall", &f.hold_fall)?;
    let (clock, data, q) = (ff.clocked_on, ff.next_state, output.name);

    let mut lines = vec![format!(
        "    // written by alrow char from alrow__{}.lib at {clock} slew {} ns and load {} fF, and for setup and hold at {data} slew {} ns and {clock} slew {} ns",
        c.corner.name,
        number(clock_slew),
        number(load),
        number(data_slew),
        number(constraint_clock_slew)
    )];
    if [setup_rise, setup_fall, hold_rise, hold_fall].iter().any(|v| *v < 0.0) {
        lines.push("    // a negative limit stands as in the Liberty; without negative timing checks a simulator takes it as 0".into());
    }
    lines.push(format!("    (posedge {clock} => ({q} +: {data})) = ({rise:.3}, {fall:.3});"));
    lines.push(format!("    $setuphold(posedge {clock}, posedge {data}, {setup_rise:.3}, {hold_rise:.3});"));
    lines.push(format!("    $setuphold(posedge {clock}, negedge {data}, {setup_fall:.3}, {hold_fall:.3});"));
    lines.push(format!("    $width(posedge {clock}, {:.3});", f.min_pulse_high));
    lines.push(format!("    $width(negedge {clock}, {:.3});", f.min_pulse_low));
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::tests::{combinational, flop};

    fn model(cell: &str) -> String {
        let path = format!("{}/../../cells/{cell}/{cell}.v", env!("CARGO_MANIFEST_DIR"));
        std::fs::read_to_string(&path).expect("the committed model")
    }

    // middle entries: Q tables [1][2], constraint tables [2][1]
    fn typical_flop() -> Characterised {
        flop((&[0.5, 5.0, 50.0], &[1.0, 2.0, 4.0, 8.0]), (&[0.5, 5.0, 50.0, 500.0], &[0.5, 5.0, 50.0]))
    }

    fn specify_lines(text: &str) -> Vec<&str> {
        let start = text.find("  specify\n").expect("a specify block");
        let end = text.find("  endspecify\n").expect("an endspecify");
        text[start..end].lines().skip(1).collect()
    }

    #[test]
    fn flop_lines_take_the_middle_of_each_table() {
        let text = fill(&model("alrow__dfxtp_1"), &typical_flop()).unwrap();
        assert_eq!(
            specify_lines(&text),
            [
                "    // written by alrow char from alrow__tt_025C_0v50.lib at CK slew 5 ns and load 4 fF, and for setup and hold at D slew 50 ns and CK slew 5 ns",
                "    // a negative limit stands as in the Liberty; without negative timing checks a simulator takes it as 0",
                "    (posedge CK => (Q +: D)) = (1.120, 2.120);",
                "    $setuphold(posedge CK, posedge D, 7.210, -8.790);",
                "    $setuphold(posedge CK, negedge D, 8.210, 0.510);",
                "    $width(posedge CK, 12.500);",
                "    $width(negedge CK, 13.500);",
            ]
        );
    }

    #[test]
    fn flop_block_stands_outside_the_power_pin_guard() {
        let text = fill(&model("alrow__dfxtp_1"), &typical_flop()).unwrap();
        let guard_end = text.find("`endif").expect("the power pin guard");
        let block = text.find("  specify\n").unwrap();
        let module_end = text.find("endmodule").unwrap();
        assert!(guard_end < block && block < module_end, "{text}");
        assert!(text.contains("  always @(posedge CK) Q <= D;\n"));
        assert_eq!(text.matches("`ifdef").count(), 1);
    }

    #[test]
    fn non_negative_limits_need_no_note() {
        let mut c = typical_flop();
        let f = c.flop.as_mut().unwrap();
        f.hold_rise = f.hold_fall.clone();
        let text = fill(&model("alrow__dfxtp_1"), &c).unwrap();
        assert!(!text.contains("negative"), "{text}");
        assert!(text.contains("    $setuphold(posedge CK, posedge D, 7.210, 0.510);\n"));

        // a negative setup is noted as a negative hold is
        let f = c.flop.as_mut().unwrap();
        f.setup_fall.values[2][1] = -0.25;
        let text = fill(&model("alrow__dfxtp_1"), &c).unwrap();
        assert!(text.contains("a negative limit") && text.contains("negedge D, -0.250, 0.510);"), "{text}");
    }

    #[test]
    fn an_empty_flop_table_fails() {
        let mut c = typical_flop();
        c.flop.as_mut().unwrap().hold_fall = crate::table::Table::new(Vec::new(), Vec::new(), Vec::new());
        let why = fill(&model("alrow__dfxtp_1"), &c).unwrap_err();
        assert!(why.contains("alrow__dfxtp_1") && why.contains("hold_fall"), "{why}");
        let mut c = typical_flop();
        c.flop.as_mut().unwrap().clock_to_q_fall.values.clear();
        assert!(fill(&model("alrow__dfxtp_1"), &c).unwrap_err().contains("clock_to_q_fall"));
    }

    #[test]
    fn combinational_lines_are_unchanged() {
        let c = combinational("alrow__inv_1", &[0.5, 5.0, 50.0], &[1.0, 4.0], 100.0);
        let text = fill(&model("alrow__inv_1"), &c).unwrap();
        assert_eq!(
            specify_lines(&text),
            [
                "    // written by alrow char from alrow__tt_025C_0v50.lib at input slew 5 ns and load 4 fF",
                "    (A => Y) = (101.110, 102.110);",
            ]
        );
    }
}
