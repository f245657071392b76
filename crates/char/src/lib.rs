//! Characterisation of alrow cells with ngspice, and the Liberty and
//! specify lines written from it.

pub mod corner;
pub mod flop;
pub mod library;
pub mod liberty;
pub mod measure;
pub mod search;
pub mod session;
pub mod skew;
pub mod specify;
pub mod table;

use std::collections::VecDeque;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

pub use corner::Role;
pub use measure::Characterised;

#[derive(Debug, thiserror::Error)]
pub enum CharError {
    #[error("unknown corner {0}; the corners are {list}", list = corner::names().join(", "))]
    UnknownCorner(String),
    #[error("no description of cell {0} for the characteriser; it describes {list}", list = library::names().join(", "))]
    UnknownCell(String),
    #[error("{0} is named twice")]
    Twice(String),
    #[error("no kit models at {0}: PDK_ROOT must name the folder that holds sky130A")]
    NoModels(PathBuf),
    #[error("{place}: {why}")]
    Netlist { place: String, why: String },
    #[error("{place}: ngspice failed: {why}")]
    Run { place: String, why: String },
    #[error("{place}: missing or garbled measurement: {line}")]
    Measurement { place: String, line: String },
    #[error("{place}: {why}")]
    Lead { place: String, why: String },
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

/// Writes every file beside its target first and renames them only when all
/// were written, so that a failed run leaves the earlier outputs as they were.
pub fn write_all(files: &[(PathBuf, String)]) -> Result<(), CharError> {
    let staged: Vec<PathBuf> = files
        .iter()
        .map(|(path, _)| {
            let mut name = path.file_name().expect("output has a file name").to_os_string();
            name.push(".partial");
            path.with_file_name(name)
        })
        .collect();
    let mut written = Vec::new();
    let mut failure = None;
    for ((path, text), tmp) in files.iter().zip(&staged) {
        let dir = path.parent().expect("file in a folder");
        let result = std::fs::create_dir_all(dir)
            .map_err(|e| CharError::Io(dir.into(), e))
            .and_then(|_| std::fs::write(tmp, text).map_err(|e| CharError::Io(tmp.clone(), e)));
        match result {
            Ok(()) => written.push(tmp),
            Err(e) => {
                failure = Some(e);
                break;
            }
        }
    }
    if let Some(e) = failure {
        for tmp in written {
            let _ = std::fs::remove_file(tmp);
        }
        return Err(e);
    }
    for ((path, _), tmp) in files.iter().zip(&staged) {
        std::fs::rename(tmp, path).map_err(|e| CharError::Io(path.clone(), e))?;
    }
    Ok(())
}

pub fn liberty_path(out: &Path, corner: &str) -> PathBuf {
    out.join("lib").join(format!("alrow__{corner}.lib"))
}

/// Where a run's Liberty and models go: the build folder for a run of every
/// described cell, else a folder of its own, so that a file of the library
/// never holds only some of its cells.
pub fn destination(out: &Path, cells: &[String]) -> PathBuf {
    let all = library::names();
    if all.iter().all(|n| cells.iter().any(|c| c == n)) {
        out.to_path_buf()
    } else {
        out.join("subset")
    }
}

fn once(names: &[String]) -> Result<(), CharError> {
    for (k, name) in names.iter().enumerate() {
        if names[..k].contains(name) {
            return Err(CharError::Twice(name.clone()));
        }
    }
    Ok(())
}

/// Characterises every cell at every corner, then writes one Liberty file
/// per corner and, from the typical corner, each model's specify block.
/// Nothing is written unless every job succeeded.
pub fn run(opts: &Options) -> Result<Vec<Characterised>, CharError> {
    once(&opts.corners)?;
    once(&opts.cells)?;
    let corners = opts
        .corners
        .iter()
        .map(|c| corner::find(c))
        .collect::<Result<Vec<_>, _>>()?;
    let mut specs = opts
        .cells
        .iter()
        .map(|c| library::find(c).ok_or_else(|| CharError::UnknownCell(c.clone())))
        .collect::<Result<Vec<_>, _>>()?;
    specs.sort_by_key(|s| library::cells().iter().position(|c| c.name == s.name));
    if !opts.models.is_file() {
        return Err(CharError::NoModels(opts.models.clone()));
    }

    let jobs: Vec<(usize, &'static library::CellSpec, &'static corner::Corner)> = corners
        .iter()
        .flat_map(|c| specs.iter().map(move |s| (*s, *c)))
        .enumerate()
        .map(|(k, (s, c))| (k, s, c))
        .collect();
    // A flop job takes ten times a combinational cell's, so the flops start
    // first and the short jobs fill the other workers; the results keep
    // their listed order.
    let mut order = jobs.clone();
    order.sort_by_key(|(k, spec, _)| (spec.flop.is_none(), *k));
    let queue = Mutex::new(order.into_iter().collect::<VecDeque<_>>());
    let results: Mutex<Vec<(usize, Result<Characterised, CharError>)>> = Mutex::new(Vec::new());
    let started = Instant::now();
    std::thread::scope(|scope| {
        for _ in 0..opts.jobs.max(1) {
            scope.spawn(|| loop {
                let Some((k, spec, corner)) = queue.lock().unwrap().pop_front() else { break };
                let t0 = Instant::now();
                let netlist = opts.extracted.join(format!("{}.spice", spec.name));
                let dir = opts.out.join("char").join(spec.name).join(corner.name);
                let r = if spec.flop.is_some() {
                    flop::characterise(&opts.simulator, spec, corner, &netlist, &opts.models, &dir, &corner::LOADS)
                } else {
                    measure::characterise(&opts.simulator, spec, corner, &netlist, &opts.models, &dir, &corner::LOADS, true)
                };
                println!(
                    "char {} {}: {} in {:.1} s",
                    spec.name,
                    corner.name,
                    if r.is_ok() { "done" } else { "failed" },
                    t0.elapsed().as_secs_f64()
                );
                // one failure fails the run, so the jobs not started yet are dropped
                if r.is_err() {
                    queue.lock().unwrap().clear();
                }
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
    let reference = corner::only(Role::Slow);
    for r in done.iter().filter(|r| r.corner.name == reference.name) {
        for other in done.iter().filter(|o| o.cell == r.cell && o.corner.has(Role::Skew)) {
            for q in skew::ratios(r, other) {
                println!(
                    "skew {} {} {} at {} against {}: {:.2} at slew {} ns, load {} fF",
                    q.cell,
                    q.arc,
                    q.table,
                    other.corner.name,
                    reference.name,
                    q.ratio,
                    q.slew,
                    q.load
                );
            }
        }
    }

    if let Some(what) = done.iter().find_map(liberty::not_finite) {
        return Err(CharError::Model(what));
    }

    let target = destination(&opts.out, &opts.cells);
    let mut files = Vec::new();
    for c in &corners {
        let cells: Vec<Characterised> = done.iter().filter(|r| r.corner.name == c.name).cloned().collect();
        let text = format!(
            "/* Generated by alrow char from the extracted netlists; do not edit. */\n{}",
            liberty::library(c, &cells, &opts.areas)
        );
        files.push((liberty_path(&target, c.name), text));
    }
    for r in done.iter().filter(|r| r.corner.has(Role::Typical)) {
        let source = opts.sources.join(r.cell).join(format!("{}.v", r.cell));
        let model = std::fs::read_to_string(&source).map_err(|e| CharError::Io(source.clone(), e))?;
        // a cell with no arc keeps its model as written
        let filled = if r.arcs.is_empty() && r.flop.is_none() {
            model
        } else {
            specify::fill(&model, r).map_err(CharError::Model)?
        };
        files.push((target.join("verilog").join(format!("{}.v", r.cell)), filled));
    }
    write_all(&files)?;
    if target != opts.out {
        println!(
            "char: {} of the {} described cells, so the files went to {} and {} was left as it was",
            specs.len(),
            library::cells().len(),
            target.display(),
            opts.out.join("lib").display()
        );
    }
    for (path, _) in &files {
        println!("char: wrote {}", path.display());
    }
    Ok(done)
}
