//! Writing a drawn cell's views: GDS, LEF, SPICE and the intent file.

pub mod gds;
pub mod lef;
pub mod spice;

use crate::error::Error;
use crate::prim::Drawn;
use std::fs;
use std::path::{Path, PathBuf};

/// File names of a cell's views.
pub fn view_names(cell: &str) -> [String; 4] {
    [
        format!("{cell}.gds"),
        format!("{cell}.lef"),
        format!("{cell}.spice"),
        format!("{cell}.intent.json"),
    ]
}

/// Writes every view into a temporary folder beside `out` and renames it into place only when all
/// are complete, so a failed run leaves no partial views.
pub fn write_views(drawn: &Drawn, out: &Path) -> Result<(), Error> {
    let parent = match out.parent() {
        Some(p) if !p.as_os_str().is_empty() => p.to_path_buf(),
        _ => PathBuf::from("."),
    };
    let leaf = out
        .file_name()
        .ok_or_else(|| Error::Io(format!("{}: no folder name", out.display())))?
        .to_string_lossy()
        .to_string();
    fs::create_dir_all(&parent)?;
    let staging = parent.join(format!(".{leaf}.tmp{}", std::process::id()));
    if staging.exists() {
        fs::remove_dir_all(&staging)?;
    }
    fs::create_dir(&staging)?;
    let result = write_into(drawn, &staging).and_then(|_| swap_into_place(&staging, out));
    if result.is_err() && staging.exists() {
        let _ = fs::remove_dir_all(&staging);
    }
    result
}

fn write_into(drawn: &Drawn, folder: &Path) -> Result<(), Error> {
    let [gds_name, lef_name, spice_name, intent_name] = view_names(&drawn.cell.name);
    gds::write(&drawn.cell, &folder.join(gds_name))?;
    lef::write(&drawn.cell, &folder.join(lef_name))?;
    fs::write(folder.join(spice_name), spice::text(&drawn.netlist))?;
    let intent = serde_json::to_string_pretty(&drawn.intent).map_err(|e| Error::Io(e.to_string()))?;
    fs::write(folder.join(intent_name), intent + "\n")?;
    Ok(())
}

fn swap_into_place(staging: &Path, out: &Path) -> Result<(), Error> {
    if out.exists() {
        let old = out.with_file_name(format!(
            ".{}.old{}",
            out.file_name().unwrap_or_default().to_string_lossy(),
            std::process::id()
        ));
        fs::rename(out, &old)?;
        if let Err(err) = fs::rename(staging, out) {
            let _ = fs::rename(&old, out);
            return Err(err.into());
        }
        fs::remove_dir_all(&old)?;
    } else {
        fs::rename(staging, out)?;
    }
    Ok(())
}
