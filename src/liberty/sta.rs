// Reading a Liberty file with OpenSTA, which must print nothing

use anyhow::{Context, Result, bail};
use std::path::Path;
use std::io::Write;
use std::process::{Command, Stdio};

/// The OpenSTA binary.
pub const STA: &str = "sta";

/// Read one Liberty file with OpenSTA. Any line that OpenSTA prints (a warning or an error), a
/// non-zero exit, a missing file and a missing `sta` fail.
pub fn read_quietly(path: &Path) -> Result<()> {
    if !path.is_file() {
        bail!("Liberty file {} is missing", path.display());
    }
    let absolute = path.canonicalize().with_context(|| format!("can't resolve {}", path.display()))?;

    // Feed the commands on stdin, where OpenSTA exits 0 even after an error, so every printed line counts
    let mut child = Command::new(STA)
        .args(["-no_init", "-no_splash"])
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .with_context(|| format!("can't run {STA} (OpenSTA) to read {}", path.display()))?;
    let script = format!("read_liberty {{{}}}\nexit\n", absolute.display());
    child.stdin.take().expect("piped stdin").write_all(script.as_bytes()).with_context(|| format!("can't send {STA} its script for {}", path.display()))?;
    let output = child.wait_with_output().with_context(|| format!("{STA} did not finish reading {}", path.display()))?;
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let lines: Vec<&str> = printed.lines().filter(|line| !line.trim().is_empty()).collect();
    if !output.status.success() || !lines.is_empty() {
        bail!("OpenSTA read {} with exit {:?} and {} message lines: {}", path.display(), output.status.code(), lines.len(), lines.iter().take(5).copied().collect::<Vec<_>>().join(" / "));
    }
    Ok(())
}
