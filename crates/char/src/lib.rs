//! Characterisation of alrow cells with ngspice, and the Liberty and
//! specify lines written from it.

pub mod corner;
pub mod library;
pub mod liberty;
pub mod measure;
pub mod session;
pub mod skew;
pub mod specify;
pub mod table;

use std::collections::VecDeque;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

pub use measure::Characterised;

#[derive(Debug, thiserror::Error)]
pub enum CharError {
    #[error("unknown corner {0}")]
    UnknownCorner(String),
    #[error("no description of cell {0} for the characteriser")]
    UnknownCell(String),
    #[error("{place}: {why}")]
    Netlist { place: String, why: String },
    #[error("{place}: ngspice failed: {why}")]
    Run { place: String, why: String },
    #[error("{place}: missing or garbled measurement: {line}")]
    Measurement { place: String, line: String },
    #[error("{place}: the table does not grow with load")]
    NotGrowing { place: String },
    #[error("{0}")]
    Simulator(String),
    #[error("{0}: {1}")]
    Io(PathBuf, std::io::Error),
    #[error("{0}")]
    Model(String),
}

pub struct Options {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub jobs: usize,
    /// Folder of CELL.spice from `signoff extract`.
    pub extracted: PathBuf,
    /// Build folder: char/, lib/ and verilog/ go below it.
    pub out: PathBuf,
    /// The kit's combined model library.
    pub models: PathBuf,
    /// Folder of the hand-written models, as cells/CELL/CELL.v.
    pub sources: PathBuf,
    /// Area in um2 of each cell, from its drawing.
    pub areas: Vec<(String, f64)>,
    /// The ngspice program.
    pub simulator: PathBuf,
}

fn write_atomic(path: &Path, text: &str) -> Result<(), CharError> {
    let dir = path.parent().expect("file in a folder");
    std::fs::create_dir_all(dir).map_err(|e| CharError::Io(dir.into(), e))?;
    let tmp = path.with_extension("partial");
    std::fs::write(&tmp, text).map_err(|e| CharError::Io(tmp.clone(), e))?;
    std::fs::rename(&tmp, path).map_err(|e| CharError::Io(path.into(), e))
}

pub fn liberty_path(out: &Path, corner: &str) -> PathBuf {
    out.join("lib").join(format!("alrow__{corner}.lib"))
}

/// Characterises every cell at every corner, then writes one Liberty file
/// per corner and, from the typical corner, each model's specify block.
pub fn run(opts: &Options) -> Result<Vec<Characterised>, CharError> {
    let corners = opts
        .corners
        .iter()
        .map(|c| corner::find(c))
        .collect::<Result<Vec<_>, _>>()?;
    let specs = opts
        .cells
        .iter()
        .map(|c| library::find(c).ok_or_else(|| CharError::UnknownCell(c.clone())))
        .collect::<Result<Vec<_>, _>>()?;

    // A failed run must leave no Liberty file of its corners behind.
    for c in &corners {
        let _ = std::fs::remove_file(liberty_path(&opts.out, c.name));
    }

    let jobs: Vec<(usize, &'static library::CellSpec, &'static corner::Corner)> = corners
        .iter()
        .flat_map(|c| specs.iter().map(move |s| (*s, *c)))
        .enumerate()
        .map(|(k, (s, c))| (k, s, c))
        .collect();
    let queue = Mutex::new(jobs.iter().cloned().collect::<VecDeque<_>>());
    let results: Mutex<Vec<(usize, Result<Characterised, CharError>)>> = Mutex::new(Vec::new());
    let started = Instant::now();
    std::thread::scope(|scope| {
        for _ in 0..opts.jobs.max(1) {
            scope.spawn(|| loop {
                let Some((k, spec, corner)) = queue.lock().unwrap().pop_front() else { break };
                let t0 = Instant::now();
                let netlist = opts.extracted.join(format!("{}.spice", spec.name));
                let dir = opts.out.join("char").join(spec.name).join(corner.name);
                let r = measure::characterise(&opts.simulator, spec, corner, &netlist, &opts.models, &dir, &corner::LOADS, true);
                println!(
                    "char {} {}: {} in {:.1} s",
                    spec.name,
                    corner.name,
                    if r.is_ok() { "done" } else { "failed" },
                    t0.elapsed().as_secs_f64()
                );
                results.lock().unwrap().push((k, r));
            });
        }
    });
    let mut results = results.into_inner().unwrap();
    results.sort_by_key(|(k, _)| *k);
    let mut done = Vec::new();
    for (_, r) in results {
        done.push(r?);
    }
    println!("char: {} jobs in {:.1} s", done.len(), started.elapsed().as_secs_f64());

    // skew corners against the slow one, where both were run
    let reference = "ss_n40C_0v50";
    for r in done.iter().filter(|r| r.corner.name == reference) {
        for other in done.iter().filter(|o| o.cell == r.cell && o.corner.name != reference) {
            if !other.corner.name.ends_with("n40C_0v50") {
                continue;
            }
            for q in skew::ratios(r, other) {
                println!(
                    "skew {} {} {} at {} against {}: {:.2} at slew {} ns, load {} fF",
                    q.cell,
                    q.arc,
                    q.table,
                    other.corner.name,
                    reference,
                    q.ratio,
                    q.slew,
                    q.load
                );
            }
        }
    }

    for c in &corners {
        let cells: Vec<Characterised> = done.iter().filter(|r| r.corner.name == c.name).cloned().collect();
        let text = format!(
            "/* Generated by alrow char from the extracted netlists; do not edit. */\n{}",
            liberty::library(c, &cells, &opts.areas)
        );
        write_atomic(&liberty_path(&opts.out, c.name), &text)?;
    }
    for r in done.iter().filter(|r| r.corner.name == "tt_025C_0v50") {
        let source = opts.sources.join(r.cell).join(format!("{}.v", r.cell));
        let model = std::fs::read_to_string(&source).map_err(|e| CharError::Io(source.clone(), e))?;
        // a cell with no arc keeps its model as written
        let filled = if r.arcs.is_empty() {
            model
        } else {
            specify::fill(&model, r).map_err(CharError::Model)?
        };
        write_atomic(&opts.out.join("verilog").join(format!("{}.v", r.cell)), &filled)?;
    }
    Ok(done)
}
