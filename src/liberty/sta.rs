// Reading a Liberty file with OpenSTA, which must print nothing

use anyhow::{Context, Result, bail};
use std::path::Path;
use std::process::Command;

/// The OpenSTA binary.
pub const STA: &str = "sta";

/// Read one Liberty file with OpenSTA. Any line that OpenSTA prints (a warning or an error), a
/// non-zero exit, a missing file and a missing `sta` fail.
pub fn read_quietly(path: &Path) -> Result<()> {
    if !path.is_file() {
        bail!("Liberty file {} is missing", path.display());
    }
    let folder = tempfile_folder()?;
    let script = folder.join("read.tcl");
    let absolute = path.canonicalize().with_context(|| format!("can't resolve {}", path.display()))?;
    std::fs::write(&script, format!("read_liberty {{{}}}\nexit\n", absolute.display())).with_context(|| format!("can't write {}", script.display()))?;
    let output = Command::new(STA).args(["-no_init", "-no_splash", "-exit"]).arg(&script).current_dir(&folder).output();
    let _ = std::fs::remove_dir_all(&folder);
    let output = output.with_context(|| format!("can't run {STA} (OpenSTA) to read {}", path.display()))?;
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let lines: Vec<&str> = printed.lines().filter(|line| !line.trim().is_empty()).collect();
    if !output.status.success() || !lines.is_empty() {
        bail!("OpenSTA read {} with exit {:?} and {} message lines: {}", path.display(), output.status.code(), lines.len(), lines.iter().take(5).copied().collect::<Vec<_>>().join(" / "));
    }
    Ok(())
}

// A fresh folder for the script, under the system's temporary folder
fn tempfile_folder() -> Result<std::path::PathBuf> {
    use std::sync::atomic::{AtomicUsize, Ordering};
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let folder = std::env::temp_dir().join(format!("helva-sta-{}-{}", std::process::id(), COUNT.fetch_add(1, Ordering::Relaxed)));
    std::fs::create_dir_all(&folder).with_context(|| format!("can't create {}", folder.display()))?;
    Ok(folder)
}
