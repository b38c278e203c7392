// Single changes to a table CSV

use helva::kit::Kit;
use helva::nldm::tables;
use std::path::{Path, PathBuf};
use std::process::Command;

const SEED: u64 = 20261221;
const CHANGES: usize = 200;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// Seeded splitmix64, so that every run draws the same changes
struct Draw(u64);

impl Draw {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    fn below(&mut self, count: usize) -> usize {
        (self.next() % count as u64) as usize
    }
}

const KINDS: [&str; 10] = ["line deleted", "line duplicated", "line garbled", "digit changed", "field emptied", "NaN", "inf", "-0", "1e400", "file cut"];

// One change of the given kind to `whole`, and what it did
fn change(draw: &mut Draw, whole: &str, kind: usize) -> (String, String) {
    let lines: Vec<&str> = whole.lines().collect();
    let join = |lines: &[String]| lines.iter().map(|l| format!("{l}\n")).collect::<String>();
    let mut owned: Vec<String> = lines.iter().map(|l| l.to_string()).collect();
    loop {
        let k = 1 + draw.below(lines.len() - 1);
        let line = lines[k];
        let fields: Vec<&str> = line.split(',').collect();
        match KINDS[kind] {
            "line deleted" => {
                owned.remove(k);
                return (join(&owned), format!("line {} deleted: {line}", k + 1));
            }
            "line duplicated" => {
                owned.insert(k, line.to_string());
                return (join(&owned), format!("line {} duplicated: {line}", k + 1));
            }
            "line garbled" => {
                let mut chars: Vec<char> = line.chars().collect();
                let at = draw.below(chars.len());
                let junk: Vec<char> = "x#;,. 9-".chars().filter(|c| *c != chars[at]).collect();
                chars[at] = junk[draw.below(junk.len())];
                owned[k] = chars.into_iter().collect();
                return (join(&owned), format!("line {} garbled: {line} -> {}", k + 1, owned[k]));
            }
            "digit changed" => {
                let digits: Vec<usize> = line.char_indices().filter(|(_, c)| c.is_ascii_digit()).map(|(i, _)| i).collect();
                if digits.is_empty() {
                    continue;
                }
                let at = digits[draw.below(digits.len())];
                let old = line.as_bytes()[at] - b'0';
                let new = (old + 1 + draw.below(9) as u8) % 10;
                owned[k] = format!("{}{new}{}", &line[..at], &line[at + 1..]);
                return (join(&owned), format!("line {} digit changed: {line} -> {}", k + 1, owned[k]));
            }
            "file cut" => {
                let at = draw.below(whole.len());
                let cut = whole[..at].matches('\n').count() + 1;
                return (whole[..at].to_string(), format!("file cut at byte {at} of {} (line {cut})", whole.len()));
            }
            value => {
                // A field emptied may be any field, a value set must replace a number
                let chosen: Vec<usize> = (0..fields.len()).filter(|&f| if value == "field emptied" { !fields[f].is_empty() } else { fields[f].parse::<f64>().is_ok() }).collect();
                if chosen.is_empty() {
                    continue;
                }
                let field = chosen[draw.below(chosen.len())];
                let mut new: Vec<&str> = fields.clone();
                new[field] = if value == "field emptied" { "" } else { value };
                owned[k] = new.join(",");
                return (join(&owned), format!("line {} {value} in field {}: {line} -> {}", k + 1, field + 1, owned[k]));
            }
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Verdict {
    Refused,
    Accepted,
    Panicked,
}

// The reader's verdict on one file
fn read(path: &Path, kit: &Kit) -> Verdict {
    let bound = helva::nldm::bound(&kit.nldm);
    match std::panic::catch_unwind(|| tables::read(path, bound)) {
        Ok(Ok(_)) => Verdict::Accepted,
        Ok(Err(_)) => Verdict::Refused,
        Err(_) => Verdict::Panicked,
    }
}

// The verdict of `helva lib --cell inv_2` on a scratch build folder
fn lib(build: &Path) -> Verdict {
    let output = Command::new(env!("CARGO_BIN_EXE_helva")).arg("--build").arg(build).args(["lib", "--corner", "tt", "--cell", "inv_2"]).current_dir(root()).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    match output.status.code() {
        Some(0) => Verdict::Accepted,
        Some(101) => Verdict::Panicked,
        _ if stderr.contains("panicked") => Verdict::Panicked,
        _ => Verdict::Refused,
    }
}

/// A score of the table reader, not a gate: it prints what it accepted and never fails for that.
#[test]
#[ignore = "a score of the reader on request, over build/nldm/tt/inv_2.csv from make lib"]
fn single_changes_to_inv_2_are_scored() {
    let kit = Kit::load(&root(), "sky130hd").unwrap();
    let source = root().join("build/nldm/tt/inv_2.csv");
    let whole = std::fs::read_to_string(&source).unwrap_or_else(|e| panic!("{} can't be read (run make lib): {e}", source.display()));
    let build = std::env::temp_dir().join(format!("helva-draw-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    let folder = build.join("nldm/tt");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("inv_2.csv");

    // The file as written must pass both, or the score means nothing
    std::fs::write(&path, &whole).unwrap();
    assert_eq!((read(&path, &kit), lib(&build)), (Verdict::Accepted, Verdict::Accepted), "{} as written is not accepted", source.display());
    println!("{CHANGES} single changes to {} ({} lines), seed {SEED}", source.display(), whole.lines().count());

    let mut draw = Draw(SEED);
    let mut counts = [[0usize; 3]; 2];
    let mut accepted = Vec::new();
    for number in 1..=CHANGES {
        let kind = draw.below(KINDS.len());
        let (text, what) = change(&mut draw, &whole, kind);
        std::fs::write(&path, &text).unwrap();
        let verdicts = [read(&path, &kit), lib(&build)];
        for (count, verdict) in counts.iter_mut().zip(verdicts) {
            count[verdict as usize] += 1;
        }
        println!("{number:>3} {:<15} reader {:?}, lib {:?}", KINDS[kind], verdicts[0], verdicts[1]);
        if verdicts.iter().any(|v| *v != Verdict::Refused) {
            accepted.push(format!("{number:>3} reader {:?}, lib {:?}: {what}", verdicts[0], verdicts[1]));
        }
    }
    for (name, [refused, taken, panicked]) in ["reader", "helva lib"].iter().zip(counts) {
        println!("{name}: {refused} refused, {taken} accepted, {panicked} panicked");
    }
    println!("changes not refused by both:");
    for line in &accepted {
        println!("{line}");
    }
    let _ = std::fs::remove_dir_all(&build);
}
