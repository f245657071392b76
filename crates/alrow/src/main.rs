use clap::{Parser, Subcommand};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "alrow", about = "alrow near-threshold cell library for SKY130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Draw cells: GDS to OUT/gds, LEF to OUT/lef
    Draw {
        /// Cells to draw (default: every cell)
        cells: Vec<String>,
        /// Build folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Override a template value in nm, such as well_edge=1950
        #[arg(long = "set", value_name = "NAME=VALUE")]
        set: Vec<String>,
    },
}

#[derive(Debug, thiserror::Error)]
enum Error {
    #[error(transparent)]
    Cell(#[from] cells::CellError),
    #[error(transparent)]
    Rule(#[from] sky130::RuleError),
    #[error("{0}: {1}")]
    Io(PathBuf, std::io::Error),
}

/// Writes through a temporary file so that a failed run leaves no partial file.
fn write_file(path: &Path, bytes: &[u8]) -> Result<(), Error> {
    let dir = path.parent().expect("output path has a folder");
    fs::create_dir_all(dir).map_err(|e| Error::Io(dir.into(), e))?;
    let tmp = path.with_extension("partial");
    fs::write(&tmp, bytes).map_err(|e| Error::Io(tmp.clone(), e))?;
    fs::rename(&tmp, path).map_err(|e| Error::Io(path.into(), e))
}

fn draw(names: &[String], out: &Path, set: &[String]) -> Result<(), Error> {
    let kit = sky130::SKY130;
    let mut template = sky130::ALROW12;
    for assignment in set {
        template.set(assignment)?;
    }
    template.check(&kit)?;

    let names: Vec<String> = if names.is_empty() {
        cells::NAMES.iter().map(|s| s.to_string()).collect()
    } else {
        names.to_vec()
    };

    // Everything is drawn and checked before the first file is written.
    let drawn = names
        .iter()
        .map(|n| cells::draw(n, &kit, &template))
        .collect::<Result<Vec<_>, _>>()?;

    let site = geometry::lef::site(sky130::SITE, template.site_width, template.height, "Y");
    write_file(&out.join("lef").join(format!("{}.lef", sky130::SITE)), site.as_bytes())?;
    for cell in &drawn {
        write_file(&out.join("gds").join(format!("{}.gds", cell.name)), &geometry::gds::to_bytes(cell))?;
        let lef = geometry::lef::cell_file(cell, "X Y");
        write_file(&out.join("lef").join(format!("{}.lef", cell.name)), lef.as_bytes())?;
    }
    println!("drew {} cells into {}", drawn.len(), out.display());
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Draw { cells, out, set } => draw(&cells, &out, &set),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("alrow: {e}");
            ExitCode::FAILURE
        }
    }
}
