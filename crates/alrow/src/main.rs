use clap::builder::PossibleValuesParser;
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
        #[arg(value_parser = PossibleValuesParser::new(cells::names()))]
        cells: Vec<String>,
        /// Build folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Override a template value in nm, such as well_edge=1950
        #[arg(long = "set", value_name = "NAME=VALUE")]
        set: Vec<String>,
        /// Folder of the hand-written schematics, as CELL/CELL.cdl
        #[arg(long, default_value = "cells")]
        schematics: PathBuf,
    },
    /// Print the cells that alrow draws, one a line
    List,
    /// Characterise cells: Liberty to OUT/lib, models with specify lines to OUT/verilog
    Char {
        /// Cells to characterise (default: every described cell). A run of some
        /// of them writes to OUT/subset and leaves OUT/lib and OUT/verilog as they were
        #[arg(value_parser = PossibleValuesParser::new(char::library::names()))]
        cells: Vec<String>,
        /// Corners
        #[arg(
            long = "corner",
            value_parser = PossibleValuesParser::new(char::corner::names()),
            default_values_t = char::corner::liberty().iter().map(|s| s.to_string()).collect::<Vec<_>>()
        )]
        corners: Vec<String>,
        /// ngspice processes at once
        #[arg(short = 'j', long, default_value_t = 2)]
        jobs: usize,
        /// Build folder; netlists are read from OUT/extracted
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
}

#[derive(Debug, thiserror::Error)]
enum Error {
    #[error(transparent)]
    Cell(#[from] cells::CellError),
    #[error(transparent)]
    Rule(#[from] cells::RuleError),
    #[error("{0}: {1}")]
    Io(PathBuf, std::io::Error),
    #[error(transparent)]
    Char(#[from] char::CharError),
    #[error(transparent)]
    Magic(#[from] sky130::magic::MagicError),
    #[error("{0}")]
    Mag(String),
    #[error("{0} is not set: it must name the folder of the sky130A kit")]
    Env(&'static str),
    #[error("cell {0}: no .SUBCKT line in {1}")]
    Ports(String, PathBuf),
}

/// The port order of a cell's hand-written schematic.
fn schematic_ports(folder: &Path, cell: &str) -> Result<Vec<String>, Error> {
    let path = folder.join(cell).join(format!("{cell}.cdl"));
    let text = fs::read_to_string(&path).map_err(|e| Error::Io(path.clone(), e))?;
    text.lines()
        .find_map(|l| {
            let mut words = l.split_whitespace();
            let head = words.next()?;
            (head.eq_ignore_ascii_case(".subckt") && words.next()? == cell).then(|| words.map(String::from).collect())
        })
        .ok_or(Error::Ports(cell.into(), path))
}

/// Writes every file beside its target first and renames them only when
/// all were written, so that a failed run leaves no new file behind.
fn write_files(files: &[(PathBuf, Vec<u8>)]) -> Result<(), Error> {
    let mut made: Vec<PathBuf> = Vec::new();
    let mut staged: Vec<PathBuf> = Vec::new();
    let result = (|| {
        for (path, bytes) in files {
            let dir = path.parent().expect("output path has a folder");
            let mut missing: Vec<PathBuf> = dir
                .ancestors()
                .take_while(|d| !d.as_os_str().is_empty() && !d.exists())
                .map(PathBuf::from)
                .collect();
            fs::create_dir_all(dir).map_err(|e| Error::Io(dir.into(), e))?;
            missing.reverse();
            made.extend(missing);
            let mut name = path.file_name().expect("output has a file name").to_os_string();
            name.push(".partial");
            let tmp = path.with_file_name(name);
            fs::write(&tmp, bytes).map_err(|e| Error::Io(tmp.clone(), e))?;
            staged.push(tmp);
        }
        Ok(())
    })();
    if let Err(e) = result {
        for tmp in &staged {
            let _ = fs::remove_file(tmp);
        }
        for dir in made.iter().rev() {
            let _ = fs::remove_dir(dir);
        }
        return Err(e);
    }
    for ((path, _), tmp) in files.iter().zip(&staged) {
        fs::rename(tmp, path).map_err(|e| Error::Io(path.clone(), e))?;
    }
    Ok(())
}

fn draw(names: &[String], out: &Path, set: &[String], schematics: &Path) -> Result<(), Error> {
    let kit = sky130::SKY130;
    let mut template = cells::ALROW12;
    for assignment in set {
        template.set(assignment)?;
    }
    template.check(&kit)?;

    let names: Vec<String> = if names.is_empty() {
        cells::names().iter().map(|s| s.to_string()).collect()
    } else {
        names.to_vec()
    };

    // Everything is drawn and checked before the first file is written.
    let drawn = names
        .iter()
        .map(|n| cells::draw(n, &kit, &template))
        .collect::<Result<Vec<_>, _>>()?;
    let mut mags = Vec::new();
    for cell in &drawn {
        let ports = schematic_ports(schematics, &cell.name)?;
        let text = geometry::mag::write(
            &cell.name,
            "sky130A",
            &sky130::magic::types(cell)?,
            &sky130::magic::labels(cell, &ports)?,
            geometry::Rect::new(0, 0, cell.width, cell.height),
            &[
                ("LEFclass", cell.class.lef().to_string()),
                ("LEFsite", cell.site.clone()),
                ("generator", "alrow draw".to_string()),
            ],
        )
        .map_err(Error::Mag)?;
        mags.push(text);
    }

    let site = geometry::lef::site(cells::SITE, template.site_width, template.height, "Y");
    let mut files = vec![(out.join("lef").join(format!("{}.lef", cells::SITE)), site.into_bytes())];
    for (cell, mag) in drawn.iter().zip(mags) {
        files.push((out.join("mag").join(format!("{}.mag", cell.name)), mag.into_bytes()));
        files.push((out.join("gds").join(format!("{}.gds", cell.name)), geometry::gds::to_bytes(cell)));
        let lef = geometry::lef::cell_file(cell, "X Y");
        files.push((out.join("lef").join(format!("{}.lef", cell.name)), lef.into_bytes()));
    }
    write_files(&files)?;
    println!("drew {} cells into {}", drawn.len(), out.display());
    Ok(())
}

fn characterise(cell_names: &[String], corners: &[String], jobs: usize, out: &Path) -> Result<(), Error> {
    let kit = sky130::SKY130;
    let template = cells::ALROW12;
    let cell_names: Vec<String> = if cell_names.is_empty() {
        char::library::names().iter().map(|s| s.to_string()).collect()
    } else {
        cell_names.to_vec()
    };
    // clap gives the Liberty corners when none is named
    let corners = corners.to_vec();
    let mut areas = Vec::new();
    for name in &cell_names {
        let cell = cells::draw(name, &kit, &template)?;
        areas.push((name.clone(), (cell.width * cell.height) as f64 * 1e-6));
    }
    let pdk = std::env::var("PDK_ROOT").map_err(|_| Error::Env("PDK_ROOT"))?;
    let options = char::Options {
        cells: cell_names,
        corners,
        jobs,
        extracted: out.join("extracted"),
        out: out.to_path_buf(),
        models: PathBuf::from(pdk).join("sky130A/libs.tech/combined/sky130.lib.spice"),
        sources: PathBuf::from("cells"),
        areas,
        simulator: PathBuf::from(std::env::var("NGSPICE").unwrap_or_else(|_| "ngspice".into())),
    };
    char::run(&options)?;
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Draw {
            cells,
            out,
            set,
            schematics,
        } => draw(&cells, &out, &set, &schematics),
        Command::List => {
            for name in cells::names() {
                println!("{name}");
            }
            Ok(())
        }
        Command::Char {
            cells,
            corners,
            jobs,
            out,
        } => characterise(&cells, &corners, jobs, &out),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("alrow: {e}");
            ExitCode::FAILURE
        }
    }
}
