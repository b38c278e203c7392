// Effort model: fanout sweeps, fit and hold-out

pub mod chain;
pub mod fit;
pub mod tau;

use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::engine::{Deck, Engine, Models, write_whole};
use crate::extract::{Kind, hold_shared, read_netlist};
use crate::kit::{Arc, Cell, Corner, EDGES, Kit, Thresholds, edge_name};
use chain::{Chain, Point};
use fit::{Bound, Line, Playback};

/// One output edge of one arc: the fitted line and its playback at the held-out fanouts.
#[derive(Clone, Debug)]
pub struct EdgeFit {
    pub rising: bool,
    pub line: Line,
    pub playbacks: Vec<Playback>,
}

impl EdgeFit {
    pub fn worst(&self) -> &Playback {
        fit::worst(&self.playbacks).expect("every fit has held-out fanouts")
    }

    pub fn passes(&self) -> bool {
        self.worst().ratio <= 1.0
    }
}

/// Both edges of one arc at one corner.
#[derive(Clone, Debug)]
pub struct ArcResult {
    pub cell: String,
    pub label: String,
    pub arc: Arc,
    pub deck: String,
    pub points: Vec<Point>,
    pub edges: Vec<EdgeFit>,
}

impl ArcResult {
    /// The worst relative difference between the measured stage's input slew and its own output slew
    /// of the same edge, over the fanouts. An equal-effort chain makes it small.
    pub fn input_slew_error(&self, rising: bool) -> f64 {
        self.points
            .iter()
            .map(|p| {
                let (input, output) = if rising { (p.input_slew_rise, p.slew_rise) } else { (p.input_slew_fall, p.slew_fall) };
                (input / output - 1.0).abs()
            })
            .fold(0.0, f64::max)
    }

    /// The name under which a miss of one edge is listed, such as `helva-effort:nor2_4/A/rise/ff`.
    pub fn key(&self, edge: &EdgeFit, corner: &str) -> String {
        format!("helva-effort:{}/{}/{}/{corner}", self.cell, self.label, edge_name(edge.rising))
    }
}

/// Fit both edges of one arc from its points.
pub fn fit_arc(points: &[Point], fit_fanouts: &[u32], bound: Bound) -> Result<Vec<EdgeFit>> {
    let mut edges = Vec::new();
    for rising in EDGES {
        let fitted: Vec<(f64, f64)> = points.iter().filter(|p| fit_fanouts.contains(&p.fanout)).map(|p| (p.fanout as f64, p.delay(rising))).collect();
        let held: Vec<(u32, f64)> = points.iter().filter(|p| !fit_fanouts.contains(&p.fanout)).map(|p| (p.fanout, p.delay(rising))).collect();
        if fitted.len() != fit_fanouts.len() || held.is_empty() {
            bail!("the sweep has {} of the fit's {} fanouts and {} to play the fit back at", fitted.len(), fit_fanouts.len(), held.len());
        }
        let line = fit::fit_line(&fitted)?;
        edges.push(EdgeFit { rising, line, playbacks: fit::play_back(&line, &held, bound) });
    }
    Ok(edges)
}

/// Process time constant and p_inv of one edge, from inv_2, whose g is 1.
#[derive(Clone, Copy, Debug)]
pub struct Tau {
    pub rising: bool,
    pub tau: f64,
    pub p_inv: f64,
    /// inv_2's own fit of this edge meets the hold-out bound
    pub passes: bool,
}

/// One arc's deck, and why it gave no fit where it failed.
pub struct Run {
    pub cell: String,
    pub label: String,
    pub deck: Deck,
    pub error: Option<anyhow::Error>,
}

/// The results of one corner: every deck, every arc that was fitted, and tau.
pub struct CornerResult {
    pub corner: Corner,
    pub runs: Vec<Run>,
    pub arcs: Vec<ArcResult>,
    pub tau: Vec<Tau>,
}

impl CornerResult {
    /// The runs that failed.
    pub fn failures(&self) -> impl Iterator<Item = &Run> {
        self.runs.iter().filter(|run| run.error.is_some())
    }

    /// g and p of an edge, where inv_2 gave tau for that edge and its own fit meets the bound. A tau
    /// whose fit misses is not used, because every g and p of that edge would rest on it.
    pub fn effort(&self, edge: &EdgeFit) -> Option<(f64, f64)> {
        self.tau.iter().find(|t| t.rising == edge.rising && t.passes).map(|t| edge.line.effort(t.tau))
    }
}

/// The folder of the extraction that a sign-off netlist includes. A netlist that defines the cell
/// itself, or includes it from elsewhere or twice, is refused. The run reads the cell from that folder
/// through its stamp, so a netlist that has not passed the extraction check fails there.
pub fn signoff_folder(file: &Path, cell: &str, kit: &Kit) -> Result<PathBuf> {
    let text = std::fs::read_to_string(file).with_context(|| format!("sign-off netlist {} can't be read", file.display()))?;
    let base = file.parent().unwrap_or(Path::new("."));
    let wanted = format!("{cell}{}", Kind::C.suffix());
    let mut found = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.to_ascii_lowercase()) {
            Some(card) if card == ".include" || card == ".inc" => {
                let path = base.join(words.get(1).map(|w| w.trim_matches('"')).unwrap_or(""));
                if path.file_name().is_some_and(|name| name == wanted.as_str()) {
                    found.push(path);
                }
            }
            Some(card) if card == ".subckt" => bail!("sign-off netlist {} defines {} itself; it must include the checked extraction {wanted}", file.display(), words.get(1).unwrap_or(&"")),
            _ => {}
        }
    }
    let path = match found.as_slice() {
        [one] => one.clone(),
        [] => bail!("sign-off netlist {} includes no {wanted}, so it is not HELVA's extraction of {}__{cell}", file.display(), kit.library.name),
        _ => bail!("sign-off netlist {} includes {wanted} more than once", file.display()),
    };
    Ok(path.parent().unwrap_or(Path::new(".")).to_path_buf())
}

/// Every deck of one corner: inv_2 first, for tau, then each arc of the other cells.
pub struct Plan<'a> {
    pub kit: &'a Kit,
    pub corner: &'a Corner,
    pub thresholds: &'a Thresholds,
    pub models: &'a Models,
    pub folder: PathBuf,
    pub cells: Vec<&'a Cell>,
}

/// Sweep every arc of the plan's cells and fit it. The shaping inv_2 runs as a cell of its own, so
/// that tau is known; a run that fails leaves the others.
pub fn run(root: &Path, plan: &Plan, engine: &Engine) -> Result<CornerResult> {
    let kit = plan.kit;
    let settings = &kit.effort;
    settings.check()?;
    let bound = Bound { pct: settings.error_pct, ps: settings.error_ps };

    // Cells: inv_2 always, for tau
    let mut cells: Vec<&Cell> = vec![kit.cell(chain::SHAPER)?];
    cells.extend(plan.cells.iter().copied().filter(|c| c.name != chain::SHAPER));

    // Read every netlist while no extraction rewrites them
    let hold = hold_shared(&plan.folder)?;
    let netlists = cells.iter().map(|cell| read_netlist(&plan.folder, kit, &cell.name)).collect::<Result<Vec<_>>>()?;
    drop(hold);
    let shaper = &netlists[0];

    // Decks
    let mut decks = Vec::new();
    let mut arcs = Vec::new();
    for (cell, stage) in cells.iter().zip(&netlists) {
        cell.check_arcs(&stage.inputs(&cell.output))?;
        for arc in &cell.arcs {
            let chain = Chain { cell, arc, corner: plan.corner, settings, thresholds: plan.thresholds, models: plan.models, stage, shaper };
            decks.push(chain.deck(root)?);
            arcs.push((*cell, arc));
        }
    }
    let outcomes = engine.run(&decks);

    // Fits
    let mut result = CornerResult { corner: plan.corner.clone(), runs: Vec::new(), arcs: Vec::new(), tau: Vec::new() };
    for ((cell, arc), (deck, outcome)) in arcs.into_iter().zip(decks.into_iter().zip(outcomes)) {
        let label = cell.arc_label(arc);
        let mut error = None;
        let fitted = outcome.and_then(|measures| {
            let points = chain::points(&measures, &settings.fanouts)?;
            let edges = fit_arc(&points, &settings.fit, bound)?;
            Ok((points, edges))
        });
        match fitted {
            Ok((points, edges)) => {
                if cell.name == chain::SHAPER {
                    result.tau = edges.iter().map(|e| Tau { rising: e.rising, tau: e.line.slope, p_inv: e.line.intercept / e.line.slope, passes: e.passes() }).collect();
                }
                result.arcs.push(ArcResult { cell: cell.name.clone(), label: label.clone(), arc: arc.clone(), deck: deck.name.clone(), points, edges });
            }
            Err(err) => error = Some(err.context(format!("deck {}", deck.name))),
        }
        result.runs.push(Run { cell: cell.name.clone(), label, deck, error });
    }
    Ok(result)
}

/// A row of `signoff/pending` that lists an effort miss with its measured ratio to the bound:
/// `helva-effort:CELL/ARC/EDGE/CORNER  ratio R; words`.
#[derive(Clone, Debug, PartialEq)]
pub struct Listed {
    pub cell: String,
    pub label: String,
    pub edge: String,
    pub corner: String,
    pub ratio: f64,
}

impl Listed {
    pub fn key(&self) -> String {
        format!("helva-effort:{}/{}/{}/{}", self.cell, self.label, self.edge, self.corner)
    }

    /// The listed ratio agrees with a measured one: within 1% and 0.005, for rounding.
    pub fn agrees(&self, measured: f64) -> bool {
        (measured - self.ratio).abs() <= 0.01 * self.ratio + 0.005
    }

    /// What is wrong with this row against the measured edge, if anything.
    pub fn fault(&self, edge: &EdgeFit) -> Option<String> {
        let ratio = edge.worst().ratio;
        if edge.passes() {
            Some(format!("{} is listed as a miss but meets the bound now (worst {ratio:.3} of the bound); remove its row from signoff/pending", self.key()))
        } else if !self.agrees(ratio) {
            Some(format!("{} lists ratio {} but the run measured {ratio:.3}; write the measured figure in signoff/pending", self.key(), self.ratio))
        } else {
            None
        }
    }
}

/// Every effort row of a pending list.
pub fn listed_misses(pending: &str) -> Result<Vec<Listed>> {
    let mut rows = Vec::new();
    for (key, rest, ratio) in crate::pending::ratio_rows(pending, "helva-effort:")? {
        let parts: Vec<&str> = rest.split('/').collect();
        let [cell, label, edge, corner] = parts.as_slice() else {
            bail!("pending row {key} is not helva-effort:CELL/ARC/rise|fall/CORNER");
        };
        if cell.is_empty() || label.is_empty() || corner.is_empty() || !["rise", "fall"].contains(edge) {
            bail!("pending row {key} is not helva-effort:CELL/ARC/rise|fall/CORNER");
        }
        rows.push(Listed { cell: cell.to_string(), label: label.to_string(), edge: edge.to_string(), corner: corner.to_string(), ratio });
    }
    Ok(rows)
}

/// Every listed row must name a cell, arc and corner of the kit.
pub fn check_listed(kit: &Kit, listed: &[Listed]) -> Result<()> {
    for row in listed {
        let cell = kit.cell(&row.cell).with_context(|| format!("pending row {}", row.key()))?;
        kit.corner(&row.corner).with_context(|| format!("pending row {}", row.key()))?;
        let labels: Vec<String> = cell.arcs.iter().map(|arc| cell.arc_label(arc)).collect();
        if !labels.contains(&row.label) {
            bail!("pending row {} names no arc of {} (its arcs are {})", row.key(), row.cell, labels.join(", "));
        }
    }
    Ok(())
}

/// A figure name part made of lower-case letters, digits and '_'.
pub fn slug(text: &str) -> String {
    text.chars().map(|c| if c.is_ascii_alphanumeric() { c.to_ascii_lowercase() } else { '_' }).collect()
}

/// The bench's figures for one cell at one corner: every edge's worst ratio, g and p, tau where inv_2
/// is the cell, and the worst ratio over the edges that the pending list does not hold. A listed
/// edge that meets the bound or whose listed ratio is not the measured one, a listed edge that did
/// not run, and a cell with nothing left to judge are errors.
pub fn bench_figures(result: &CornerResult, cell: &str, listed: &[Listed]) -> Result<Vec<(String, f64)>> {
    let corner = &result.corner.name;
    let listed: Vec<&Listed> = listed.iter().filter(|row| row.cell == cell && row.corner == *corner).collect();
    let mut figures = Vec::new();
    let mut seen = BTreeSet::new();
    let mut worst: Option<f64> = None;
    let mut judged = 0;
    for arc in result.arcs.iter().filter(|a| a.cell == cell) {
        for edge in &arc.edges {
            let name = format!("{}_{}", slug(&arc.label), edge_name(edge.rising));
            let ratio = edge.worst().ratio;
            figures.push((format!("holdout_{name}"), ratio));
            if let Some((g, p)) = result.effort(edge) {
                figures.push((format!("g_{name}"), g));
                figures.push((format!("p_{name}"), p));
            }
            if let Some(row) = listed.iter().find(|row| row.key() == arc.key(edge, corner)) {
                if let Some(fault) = row.fault(edge) {
                    bail!("{fault}");
                }
                seen.insert(row.key());
                continue;
            }
            judged += 1;
            worst = Some(worst.map_or(ratio, |w: f64| w.max(ratio)));
        }
    }
    if cell == chain::SHAPER {
        for tau in &result.tau {
            figures.push((format!("tau_ps_{}", edge_name(tau.rising)), tau.tau * 1e12));
            figures.push((format!("p_inv_{}", edge_name(tau.rising)), tau.p_inv));
        }
    }
    if let Some(row) = listed.iter().find(|row| !seen.contains(&row.key())) {
        bail!("signoff/pending lists {}, which is no arc edge of {cell} that ran here", row.key());
    }
    let worst = worst.ok_or_else(|| anyhow!("{cell} has no arc edge left to judge at {corner}; every one is listed as a miss or failed to run"))?;
    figures.push(("judged".into(), judged as f64));
    figures.push(("listed".into(), listed.len() as f64));
    figures.push(("worst".into(), worst));
    Ok(figures)
}

/// Lines that compare a run's misses with the pending list: misses that are not listed or are listed
/// with another figure, and listed edges that now meet the bound.
pub fn compare_listed(result: &CornerResult, listed: &[Listed]) -> Vec<String> {
    let corner = &result.corner.name;
    let mut lines = Vec::new();
    for arc in &result.arcs {
        for edge in &arc.edges {
            let key = arc.key(edge, corner);
            match listed.iter().find(|row| row.key() == key) {
                Some(row) => lines.extend(row.fault(edge)),
                None if !edge.passes() => lines.push(format!("{key} misses (ratio {:.3}) and is not listed in signoff/pending", edge.worst().ratio)),
                None => {}
            }
        }
    }
    lines
}

/// The effort table of one corner: every edge that meets the bound (or every one that misses).
pub fn csv(result: &CornerResult, held_out: &[u32], misses: bool) -> String {
    let mut text = String::from("corner,cell,arc,pin,when,sense,edge,g,p,slope_ps,intercept_ps,tau_ps,p_inv");
    for fanout in held_out {
        let _ = write!(text, ",error_h{fanout}_ps");
    }
    text.push_str(",worst_fanout,worst_error_ps,worst_bound_ps,worst_ratio,input_slew_error_pct,deck\n");
    for arc in &result.arcs {
        for edge in arc.edges.iter().filter(|e| e.passes() != misses) {
            let tau = result.tau.iter().find(|t| t.rising == edge.rising && t.passes);
            let (g, p) = result.effort(edge).map(|(g, p)| (format!("{g:.4}"), format!("{p:.4}"))).unwrap_or_default();
            let (tau_ps, p_inv) = tau.map(|t| (format!("{:.4}", t.tau * 1e12), format!("{:.4}", t.p_inv))).unwrap_or_default();
            let _ = write!(
                text,
                "{},{},{},{},{},{},{},{g},{p},{:.4},{:.4},{tau_ps},{p_inv}",
                result.corner.name,
                arc.cell,
                arc.label,
                arc.arc.pin,
                arc.arc.when(),
                arc.arc.sense.liberty(),
                edge_name(edge.rising),
                edge.line.slope * 1e12,
                edge.line.intercept * 1e12
            );
            for playback in &edge.playbacks {
                let _ = write!(text, ",{:.4}", playback.error() * 1e12);
            }
            let worst = edge.worst();
            let _ = writeln!(
                text,
                ",{},{:.4},{:.4},{:.4},{:.2},{}",
                worst.fanout,
                worst.error() * 1e12,
                worst.bound * 1e12,
                worst.ratio,
                100.0 * arc.input_slew_error(edge.rising),
                arc.deck
            );
        }
    }
    text
}

/// Measured points of every arc of one corner.
pub fn points_csv(result: &CornerResult) -> String {
    let mut text = String::from("corner,cell,arc,fanout,delay_rise_ps,delay_fall_ps,slew_rise_ps,slew_fall_ps,input_slew_rise_ps,input_slew_fall_ps\n");
    for arc in &result.arcs {
        for p in &arc.points {
            let _ = writeln!(
                text,
                "{},{},{},{},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4}",
                result.corner.name,
                arc.cell,
                arc.label,
                p.fanout,
                p.delay_rise * 1e12,
                p.delay_fall * 1e12,
                p.slew_rise * 1e12,
                p.slew_fall * 1e12,
                p.input_slew_rise * 1e12,
                p.input_slew_fall * 1e12
            );
        }
    }
    text
}

/// The deck log of one corner: each deck's file, its cache entry, and whether it was fitted.
pub fn log_csv(result: &CornerResult, deck_folder: &Path, engine: &Engine) -> String {
    let mut text = String::from("corner,cell,arc,deck,cache_entry,outcome,error\n");
    for run in &result.runs {
        let outcome = if run.error.is_some() { "failed" } else { "fitted" };
        let error = run.error.as_ref().map(|e| format!("\"{}\"", format!("{e:#}").replace('"', "'").replace('\n', " | "))).unwrap_or_default();
        let _ = writeln!(
            text,
            "{},{},{},{},{},{outcome},{error}",
            result.corner.name,
            run.cell,
            run.label,
            deck_folder.join(format!("{}.sp", run.deck.name)).display(),
            engine.cache_path(&run.deck.key()).display()
        );
    }
    text
}

/// An earlier table's rows of the cells that a run did not sweep, with the run's rows, in the kit's
/// order of cells. Every table has the cell in its second column. Where the columns have changed,
/// the earlier rows are dropped and the second value says so.
pub fn merge_rows(earlier: Option<&str>, fresh: &str, swept: &[String], order: &[String]) -> (String, bool) {
    let cell_of = |line: &str| line.split(',').nth(1).unwrap_or("").to_string();
    let mut lines = fresh.lines();
    let header = lines.next().unwrap_or("");
    let mut rows: Vec<&str> = lines.collect();
    let mut dropped = false;
    if let Some(earlier) = earlier {
        let mut old = earlier.lines();
        if old.next() == Some(header) {
            rows.extend(old.filter(|line| !swept.contains(&cell_of(line))));
        } else {
            dropped = true;
        }
    }
    rows.sort_by_key(|line| order.iter().position(|c| *c == cell_of(line)).unwrap_or(usize::MAX));
    let mut text = format!("{header}\n");
    for row in rows {
        text.push_str(row);
        text.push('\n');
    }
    (text, dropped)
}

/// Write the corner's effort table, its misses, its points and the log that names every deck, and
/// keep each rendered deck under `decks/`. Rows of cells that this run did not sweep are kept from
/// the earlier files. Returns the files written.
pub fn write(folder: &Path, result: &CornerResult, kit: &Kit, engine: &Engine) -> Result<Vec<PathBuf>> {
    let deck_folder = folder.join("decks");
    std::fs::create_dir_all(&deck_folder).with_context(|| format!("can't create {}", deck_folder.display()))?;
    let unique = std::process::id().to_string();
    let corner = &result.corner.name;
    for run in &result.runs {
        write_whole(&deck_folder.join(format!("{}.sp", run.deck.name)), &run.deck.text, &unique)?;
    }

    // Tables, merged with the earlier ones by cell
    let held_out = kit.effort.held_out();
    let swept: Vec<String> = result.runs.iter().map(|run| run.cell.clone()).collect();
    let order: Vec<String> = kit.cells.iter().map(|c| c.name.clone()).collect();
    let files = [
        (folder.join(format!("{corner}.csv")), csv(result, &held_out, false)),
        (folder.join(format!("{corner}.misses.csv")), csv(result, &held_out, true)),
        (folder.join(format!("{corner}.points.csv")), points_csv(result)),
        (folder.join(format!("{corner}.log")), log_csv(result, &deck_folder, engine)),
    ];
    for (path, fresh) in &files {
        let earlier = std::fs::read_to_string(path).ok();
        let (text, dropped) = merge_rows(earlier.as_deref(), fresh, &swept, &order);
        if dropped {
            eprintln!("{} had other columns, so its rows of cells not swept now are dropped", path.display());
        }
        write_whole(path, &text, &unique)?;
    }
    Ok(files.into_iter().map(|(path, _)| path).collect())
}

/// A short table of every arc and edge, for the end of a run.
pub fn summary(result: &CornerResult) -> String {
    let mut text = format!("corner {}\n", result.corner.name);
    for tau in &result.tau {
        let _ = writeln!(text, "  tau {} {:.3} ps, p_inv {:.3}", edge_name(tau.rising), tau.tau * 1e12, tau.p_inv);
    }
    let _ = writeln!(text, "  {:<10} {:<16} {:<5} {:>7} {:>7} {:>10} {:>7}  verdict", "cell", "arc", "edge", "g", "p", "worst ps", "ratio");
    for arc in &result.arcs {
        for edge in &arc.edges {
            let (g, p) = result.effort(edge).map(|(g, p)| (format!("{g:.3}"), format!("{p:.3}"))).unwrap_or(("-".into(), "-".into()));
            let worst = edge.worst();
            let verdict = if edge.passes() { "pass".to_string() } else { format!("miss, list {}", arc.key(edge, &result.corner.name)) };
            let _ = writeln!(
                text,
                "  {:<10} {:<16} {:<5} {g:>7} {p:>7} {:>10.3} {:>7.3}  {verdict} (h={})",
                arc.cell,
                arc.label,
                edge_name(edge.rising),
                worst.error() * 1e12,
                worst.ratio,
                worst.fanout
            );
        }
    }
    for run in result.failures() {
        let _ = writeln!(text, "  {:<10} {:<16} did not run", run.cell, run.label);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Sense;

    const PS: f64 = 1e-12;

    // An edge whose worst held-out ratio is `ratio`, at fanout 8 with a 10 ps bound
    fn edge(rising: bool, ratio: f64) -> EdgeFit {
        let line = Line { slope: 20.0 * PS, intercept: 10.0 * PS };
        let playback = Playback { fanout: 8, measured: 170.0 * PS - ratio * 10.0 * PS, predicted: 170.0 * PS, bound: 10.0 * PS, ratio };
        EdgeFit { rising, line, playbacks: vec![playback] }
    }

    fn arc(cell: &str, label: &str, rise: f64, fall: f64) -> ArcResult {
        let arc = Arc { pin: label.to_string(), sense: Sense::Negative, side: Default::default() };
        ArcResult { cell: cell.into(), label: label.into(), arc, deck: "deck".into(), points: Vec::new(), edges: vec![edge(true, rise), edge(false, fall)] }
    }

    fn result(arcs: Vec<ArcResult>) -> CornerResult {
        let corner = Corner { name: "ss".into(), section: "ss".into(), vdd: 1.6, temp: 100.0 };
        let tau = vec![Tau { rising: true, tau: 20.0 * PS, p_inv: 0.5, passes: true }, Tau { rising: false, tau: 10.0 * PS, p_inv: 0.6, passes: true }];
        CornerResult { corner, runs: Vec::new(), arcs, tau }
    }

    fn figure(figures: &[(String, f64)], name: &str) -> f64 {
        figures.iter().find(|(n, _)| n == name).unwrap_or_else(|| panic!("no figure {name} in {figures:?}")).1
    }

    fn listed(text: &str) -> Vec<Listed> {
        listed_misses(text).unwrap()
    }

    #[test]
    fn worst_over_judged_edges_in_either_order() {
        for arcs in [vec![arc("nor2_4", "A", 0.4, 0.9), arc("nor2_4", "B", 0.2, 0.3)], vec![arc("nor2_4", "B", 0.2, 0.3), arc("nor2_4", "A", 0.4, 0.9)]] {
            let figures = bench_figures(&result(arcs), "nor2_4", &[]).unwrap();
            assert_eq!(figure(&figures, "worst"), 0.9);
            assert_eq!(figure(&figures, "judged"), 4.0);
            assert_eq!(figure(&figures, "holdout_b_rise"), 0.2);

            // g and p against the tau of the same edge
            assert_eq!(figure(&figures, "g_a_rise"), 1.0);
            assert_eq!(figure(&figures, "g_a_fall"), 2.0);
            assert_eq!(figure(&figures, "p_a_fall"), 1.0);
        }
    }

    #[test]
    fn a_miss_past_the_bound_raises_the_worst_figure() {
        let figures = bench_figures(&result(vec![arc("nor2_4", "A", 1.01, 0.9)]), "nor2_4", &[]).unwrap();
        assert_eq!(figure(&figures, "worst"), 1.01);
    }

    #[test]
    fn listed_misses_stay_out_of_the_worst_figure() {
        let arcs = vec![arc("nor2_4", "A", 1.3, 0.9), arc("nor2_4", "B", 0.2, 0.3)];
        let rows = listed("# effort\nhelva-effort:nor2_4/A/rise/ss  ratio 1.30; at h=8\nhelva-effort:nor2_4/A/rise/ff  ratio 2.0; other corner\nhelva:spec:x  y\n");
        let figures = bench_figures(&result(arcs), "nor2_4", &rows).unwrap();
        assert_eq!(figure(&figures, "worst"), 0.9);
        assert_eq!(figure(&figures, "listed"), 1.0);
        assert_eq!(figure(&figures, "holdout_a_rise"), 1.3);
    }

    #[test]
    fn listed_ratio_must_be_the_measured_one() {
        let arcs = || vec![arc("nor2_4", "A", 1.3, 0.9)];
        let run = |ratio: &str| bench_figures(&result(arcs()), "nor2_4", &listed(&format!("helva-effort:nor2_4/A/rise/ss ratio {ratio}; x\n")));
        assert!(run("1.3").is_ok());
        assert!(run("1.31").is_ok());
        assert!(run("1.29").is_ok());
        let low = run("1.25").unwrap_err().to_string();
        assert!(low.contains("lists ratio 1.25 but the run measured 1.300"), "{low}");
        assert!(run("1.40").is_err());
        assert!(run("0.01").is_err());
    }

    #[test]
    fn stale_unknown_or_total_listing_fails() {
        let arcs = || vec![arc("nor2_4", "A", 1.3, 0.9)];
        let stale = bench_figures(&result(arcs()), "nor2_4", &listed("helva-effort:nor2_4/A/fall/ss ratio 1.2; x\n")).unwrap_err().to_string();
        assert!(stale.contains("meets the bound now"), "{stale}");
        let unknown = bench_figures(&result(arcs()), "nor2_4", &listed("helva-effort:nor2_4/C/fall/ss ratio 1.2; x\n")).unwrap_err().to_string();
        assert!(unknown.contains("no arc edge"), "{unknown}");
        let everything = vec![arc("nor2_4", "A", 1.3, 1.2)];
        let all = bench_figures(&result(everything), "nor2_4", &listed("helva-effort:nor2_4/A/rise/ss ratio 1.3; x\nhelva-effort:nor2_4/A/fall/ss ratio 1.2; x\n")).unwrap_err().to_string();
        assert!(all.contains("no arc edge left"), "{all}");
        assert!(bench_figures(&result(Vec::new()), "nor2_4", &[]).is_err());
    }

    #[test]
    fn listed_rows_must_name_the_kits_cells_arcs_and_corners() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::load(&root, "sky130hd").unwrap();
        check_listed(&kit, &listed("helva-effort:a21oi_2/B1.A1=0.A2=1/fall/ff ratio 1.2; x\n")).unwrap();
        for (row, says) in [
            ("helva-effort:nor2_4x/B/fall/ff ratio 1.2; x", "no cell nor2_4x"),
            ("helva-effort:nor2_4/B/fall/FF ratio 1.2; x", "no corner FF"),
            ("helva-effort:a21oi_2/B1/fall/ff ratio 1.2; x", "names no arc of a21oi_2"),
        ] {
            let err = format!("{:#}", check_listed(&kit, &listed(row)).unwrap_err());
            assert!(err.contains(says), "{err}");
        }

        // The project's own list
        let pending = std::fs::read_to_string(root.join("signoff/pending")).unwrap();
        check_listed(&kit, &listed_misses(&pending).unwrap()).unwrap();
    }

    #[test]
    fn failed_inverter_fit_withholds_g_and_p() {
        let mut result = result(vec![arc("nor2_4", "A", 0.4, 0.5)]);
        result.tau[1].passes = false;
        let figures = bench_figures(&result, "nor2_4", &[]).unwrap();
        assert_eq!(figure(&figures, "g_a_rise"), 1.0);
        assert!(!figures.iter().any(|(name, _)| name == "g_a_fall" || name == "p_a_fall"));
        assert!(csv(&result, &[8], false).contains(",fall,,,20.0000,10.0000,,,"));
    }

    #[test]
    fn tables_merge_by_cell() {
        let order: Vec<String> = ["inv_2", "nand3_1", "nor2_4"].map(String::from).to_vec();
        let earlier = "corner,cell,x\ntt,inv_2,1\ntt,nand3_1,2\ntt,nor2_4,3\n";
        let fresh = "corner,cell,x\ntt,inv_2,4\ntt,nor2_4,5\n";
        let swept: Vec<String> = ["inv_2", "nor2_4"].map(String::from).to_vec();
        assert_eq!(merge_rows(Some(earlier), fresh, &swept, &order), ("corner,cell,x\ntt,inv_2,4\ntt,nand3_1,2\ntt,nor2_4,5\n".to_string(), false));
        assert_eq!(merge_rows(None, fresh, &swept, &order).0, fresh);
        assert_eq!(merge_rows(Some("corner,cell,y\ntt,nand3_1,2\n"), fresh, &swept, &order), (fresh.to_string(), true));
    }

    #[test]
    fn comparison_with_the_list_names_each_difference() {
        let result = result(vec![arc("nor2_4", "A", 1.3, 0.9), arc("nor2_4", "B", 1.1, 0.3)]);
        let lines = compare_listed(&result, &listed("helva-effort:nor2_4/A/rise/ss ratio 1.2; x\nhelva-effort:nor2_4/A/fall/ss ratio 1.2; x\n"));
        println!("{lines:#?}");
        assert_eq!(lines.len(), 3);
        assert!(lines[0].contains("A/rise/ss lists ratio 1.2 but the run measured 1.300"));
        assert!(lines[1].contains("A/fall/ss is listed as a miss but meets the bound now"));
        assert!(lines[2].contains("B/rise/ss misses (ratio 1.100) and is not listed"));
    }

    #[test]
    fn tables_split_passes_from_misses() {
        let result = result(vec![arc("nor2_4", "A", 1.3, 0.9)]);
        let passes = csv(&result, &[8], false);
        let misses = csv(&result, &[8], true);
        println!("{passes}{misses}");
        assert_eq!(passes.lines().count(), 2);
        assert!(passes.lines().nth(1).unwrap().starts_with("ss,nor2_4,A,A,,negative_unate,fall,2.0000,1.0000,20.0000,10.0000,10.0000,0.6000,9.0000,8,9.0000,10.0000,0.9000,"));
        assert!(misses.lines().nth(1).unwrap().contains(",rise,1.0000,0.5000,"));
        assert!(summary(&result).contains("miss, list helva-effort:nor2_4/A/rise/ss"));
    }

    #[test]
    fn signoff_netlist_must_include_a_checked_extraction() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::load(&root, "sky130hd").unwrap();
        let dir = std::env::temp_dir().join(format!("helva-effort-signoff-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(dir.join("extracted")).unwrap();
        let cells = dir.join("cells.spice");

        // Defined in place, not included, included but never checked
        std::fs::write(&cells, ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n").unwrap();
        assert!(signoff_folder(&cells, "inv_2", &kit).unwrap_err().to_string().contains("defines"));
        std::fs::write(&cells, "* nothing\n").unwrap();
        assert!(signoff_folder(&cells, "inv_2", &kit).unwrap_err().to_string().contains("includes no inv_2.spice"));
        std::fs::write(dir.join("extracted/inv_2.spice"), "* inv\n").unwrap();
        std::fs::write(&cells, format!(".include \"{}\"", dir.join("extracted/inv_2.spice").display())).unwrap();
        let folder = signoff_folder(&cells, "inv_2", &kit).unwrap();
        assert_eq!(folder, dir.join("extracted"));
        assert!(read_netlist(&folder, &kit, "inv_2").unwrap_err().to_string().contains("has not passed the extraction check"));
        assert!(signoff_folder(&dir.join("none.spice"), "inv_2", &kit).is_err());
    }
}
