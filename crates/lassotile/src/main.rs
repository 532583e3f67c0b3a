use std::path::Path;
use std::process::ExitCode;

use lassotile::{block, build, cells, sizing, tech, write};

const USAGE: &str = "usage:
  lassotile build NAME [--kit KIT] [--out FOLDER]   netlist, GDS, LEF and report of a cell,
                                                    or netlist and report of a block
  lassotile list                                    the registered cells, then the blocks
  lassotile rows BLOCK [--out FOLDER]               each group's footprint in abutted rows and in
                                                    stacks; --out writes the stacks' views
  lassotile size slicer [--candidate NAME] [--facts FILE] [--capacitance-pf C] [--tau-ms TAU]
                                                    currents, pair areas, mirror margins and leakage of
                                                    starting_point, pmos_pair, fixed_replica or
                                                    tracking_replica (the default). --tau-ms sets the
                                                    starting point's tau, the others follow from devices";

fn run(arguments: &[String]) -> Result<(), String> {
    match arguments.first().map(String::as_str) {
        Some("list") => {
            for (name, _) in cells::ALL {
                println!("{name}");
            }
            for (name, _) in cells::BLOCKS {
                println!("{name}");
            }
            Ok(())
        }
        Some("build") => {
            let name = arguments.get(1).ok_or(USAGE)?;
            let mut kit = tech::KIT.to_string();
            let mut out = "build".to_string();
            let mut rest = arguments[2..].iter();
            while let Some(flag) = rest.next() {
                let value = rest.next().ok_or_else(|| format!("{flag} needs a value"))?;
                match flag.as_str() {
                    "--kit" => kit = value.clone(),
                    "--out" => out = value.clone(),
                    _ => return Err(format!("unknown option {flag}\n{USAGE}")),
                }
            }
            if let Ok(block) = cells::find_block(name) {
                let built = block::build(&block, &kit)?;
                block::write(&block, &built, Path::new(&out))?;
                println!("{name}.devices = {}", built.devices);
                println!("{name}.gate_area_um2 = {:.4}", built.gate_area_um2);
                println!("{name}.capacitor_area_um2 = {:.4}", built.capacitor_area_um2);
                return Ok(());
            }
            let cell = cells::find(name).map_err(|error| format!("{error}\n{}", cells::find_block(name).unwrap_err()))?;
            let built = build(&cell, &kit)?;
            write(&cell, &built, Path::new(&out))?;
            println!("{name}.area_um2 = {:.4}", built.area_um2);
            println!("{name}.gate_width_um = {:.3}", built.gate_width_um);
            Ok(())
        }
        Some("rows") => {
            let name = arguments.get(1).ok_or(USAGE)?;
            let block = cells::find_block(name)?;
            block.validate()?;
            if let Some(flag) = arguments.get(2) {
                let out = match (flag.as_str(), arguments.get(3)) {
                    ("--out", Some(out)) => out,
                    _ => return Err(format!("unknown option {flag}\n{USAGE}")),
                };
                for group in &block.groups {
                    for part in block::stacks(group)? {
                        write(&part, &build(&part, tech::KIT)?, Path::new(out))?;
                    }
                }
            }
            print!("{}", block::row_report(&block)?);
            Ok(())
        }
        Some("size") => {
            if arguments.get(1).map(String::as_str) != Some("slicer") {
                return Err(format!("only the slicer is sized\n{USAGE}"));
            }
            let mut facts = sizing::FACTS_FILE.to_string();
            let mut capacitance = sizing::SLICER_CAPACITANCE;
            let mut tau = None;
            let mut candidate = sizing::DEFAULT_CANDIDATE.to_string();
            let mut rest = arguments[2..].iter();
            while let Some(flag) = rest.next() {
                let value = rest.next().ok_or_else(|| format!("{flag} needs a value"))?;
                let number = || -> Result<f64, String> {
                    value.parse::<f64>().ok().filter(|v| *v > 0.0).ok_or_else(|| format!("{flag} needs a positive number, not {value}"))
                };
                match flag.as_str() {
                    "--facts" => facts = value.clone(),
                    "--capacitance-pf" => capacitance = number()? * 1e-12,
                    "--tau-ms" => tau = Some(number()? * 1e-3),
                    "--candidate" => candidate = value.clone(),
                    _ => return Err(format!("unknown option {flag}\n{USAGE}")),
                }
            }
            let facts = sizing::Facts::read(Path::new(&facts))?;
            if tau.is_some() && candidate != "starting_point" {
                return Err(format!("--tau-ms sets the starting point's tau only; {candidate} takes its gm_eff from its devices"));
            }
            let design = sizing::candidate(&candidate, &facts, capacitance, tau.unwrap_or(sizing::SLICER_TAU))?;
            let sizing = sizing::size(&design, &facts)?;
            print!("{}", sizing.report);
            if sizing.broken.is_empty() {
                println!("\nthe design keeps every rule");
                return Ok(());
            }
            Err(format!("refused, broken rules: {}\n{}", sizing.broken.len(), sizing.broken.join("\n")))
        }
        _ => Err(USAGE.to_string()),
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("lassotile: {error}");
            ExitCode::FAILURE
        }
    }
}
