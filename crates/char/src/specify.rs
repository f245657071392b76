use crate::measure::Characterised;

/// The table point that the models' specify delays are read at: the middle
/// of each index of the typical corner.
pub fn point(c: &Characterised) -> Option<(usize, usize)> {
    let t = &c.arcs.first()?.cell_rise;
    Some((t.slews.len() / 2, t.loads.len() / 2))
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
    let (i, j) = point(c).ok_or_else(|| format!("{}: no arcs", c.cell))?;

    let mut block = Vec::new();
    let first = &c.arcs[0].cell_rise;
    block.push("  specify".to_string());
    block.push(format!(
        "    // written by alrow char from alrow__{}.lib at input slew {} ns and load {} fF",
        c.corner.name,
        crate::liberty::number(first.slews[i]),
        crate::liberty::number(first.loads[j])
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
