// Process kit description, and readers of the kit's own files: its Liberty header and index values,
// LEF and Verilog models

pub mod function;
pub mod header;
pub mod index;
pub mod lef;
pub mod verilog;

pub use header::{Thresholds, library_number, parse_thresholds, read_library_number, read_thresholds};
pub use index::{GroupIndex, parse_index, read_index};

use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::engine::Models;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub section: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
pub enum Polarity {
    #[serde(rename = "n")]
    N,
    #[serde(rename = "p")]
    P,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub name: String,
    pub polarity: Polarity,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Geometry {
    pub name: String,
    pub nfet_w: f64,
    pub pfet_w: f64,
    pub l: f64,
}

impl Geometry {
    pub fn width(&self, polarity: Polarity) -> f64 {
        match polarity {
            Polarity::N => self.nfet_w,
            Polarity::P => self.pfet_w,
        }
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ProbeSettings {
    pub vds_mv: Vec<f64>,
    pub vg_off_side: f64,
    pub vg_step_mv: f64,
    /// The normalising window starts where ID reaches this multiple of its off-end value.
    pub window_ratio: f64,
    /// Largest move of the corrected Vth, when the greatest gm/ID below the window replaces the window
    /// maximum as the normaliser, for which the window maximum still counts as the plateau (mV).
    pub plateau_shift_mv: f64,
}

/// The standard-cell library and the files that extraction and the arc check read, as paths under PDK_ROOT.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Library {
    pub name: String,
    pub layout: PathBuf,
    pub schematic: PathBuf,
    pub magicrc: PathBuf,
    pub tech: PathBuf,
    pub netgen_setup: PathBuf,
    /// Cell models, with the UDPs they use in `primitives`.
    pub verilog: PathBuf,
    pub primitives: PathBuf,
    /// Abstracts, whose SIZE gives each cell's area
    pub lef: PathBuf,
}

/// Which corners get a Liberty file, and what every file shares.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LibertySettings {
    /// Corners whose library the flow writes: those that sign-off is given
    pub corners: Vec<String>,
    /// The kit's Liberty file whose thresholds and default_max_transition every file carries, under PDK_ROOT
    pub header: PathBuf,
    pub pg_pins: Vec<PgPin>,
}

/// Kinds of supply pin, in Liberty's words.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
pub enum PgType {
    #[serde(rename = "primary_power")]
    PrimaryPower,
    #[serde(rename = "primary_ground")]
    PrimaryGround,
    #[serde(rename = "nwell")]
    Nwell,
    #[serde(rename = "pwell")]
    Pwell,
}

impl PgType {
    pub fn liberty(self) -> &'static str {
        match self {
            PgType::PrimaryPower => "primary_power",
            PgType::PrimaryGround => "primary_ground",
            PgType::Nwell => "nwell",
            PgType::Pwell => "pwell",
        }
    }

    /// The supply's voltage at a corner: the corner's VDD for power and nwell, 0 for ground and pwell.
    pub fn voltage(self, vdd: f64) -> f64 {
        match self {
            PgType::PrimaryPower | PgType::Nwell => vdd,
            PgType::PrimaryGround | PgType::Pwell => 0.0,
        }
    }
}

/// A supply pin of every cell.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PgPin {
    pub name: String,
    pub pg_type: PgType,
    /// The bulk pin of a primary supply
    #[serde(default)]
    pub bias: Option<String>,
}

/// Output edges, rising first.
pub const EDGES: [bool; 2] = [true, false];

pub fn edge_name(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

/// How an output follows an input, in Liberty's words.
#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
pub enum Sense {
    #[serde(rename = "positive_unate")]
    Positive,
    #[serde(rename = "negative_unate")]
    Negative,
}

impl Sense {
    pub fn inverting(self) -> bool {
        self == Sense::Negative
    }

    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}

/// One timing arc: the switching input pin, its sense, and the level of every other input.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Arc {
    pub pin: String,
    pub sense: Sense,
    #[serde(default)]
    pub side: BTreeMap<String, u8>,
}

impl Arc {
    /// Side states as Liberty's `when` condition, such as `!A1&A2`; empty with no side input.
    pub fn when(&self) -> String {
        self.side.iter().map(|(pin, level)| if *level == 0 { format!("!{pin}") } else { pin.clone() }).collect::<Vec<_>>().join("&")
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    pub output: String,
    #[serde(default)]
    pub arcs: Vec<Arc>,
}

impl Cell {
    /// A short label for an arc: the pin alone where it has one arc, else the pin and its side states
    /// (`B1.A1=0.A2=1`).
    pub fn arc_label(&self, arc: &Arc) -> String {
        let shared = self.arcs.iter().filter(|other| other.pin == arc.pin).count();
        if shared <= 1 {
            return arc.pin.clone();
        }
        let states: Vec<String> = arc.side.iter().map(|(pin, level)| format!("{pin}={level}")).collect();
        format!("{}.{}", arc.pin, states.join("."))
    }

    /// Check that every arc names its pin once, sets each other input to 0 or 1, and that no two arcs
    /// are the same. `inputs` are the cell's input pins.
    pub fn check_arcs(&self, inputs: &[String]) -> Result<()> {
        if self.arcs.is_empty() {
            bail!("cell {} has no arc", self.name);
        }
        for (index, arc) in self.arcs.iter().enumerate() {
            let label = self.arc_label(arc);
            if !inputs.contains(&arc.pin) {
                bail!("cell {} arc {label}: {} is not an input pin (inputs are {})", self.name, arc.pin, inputs.join(", "));
            }
            for input in inputs.iter().filter(|input| **input != arc.pin) {
                match arc.side.get(input) {
                    Some(0 | 1) => {}
                    Some(level) => bail!("cell {} arc {label}: side input {input} is set to {level}, which is not 0 or 1", self.name),
                    None => bail!("cell {} arc {label}: side input {input} has no state", self.name),
                }
            }
            if let Some(extra) = arc.side.keys().find(|pin| !inputs.contains(pin) || **pin == arc.pin) {
                bail!("cell {} arc {label}: {extra} is given a side state but is not another input pin", self.name);
            }
            if self.arcs[..index].iter().any(|other| other.pin == arc.pin && other.side == arc.side) {
                bail!("cell {} lists arc {label} twice", self.name);
            }
        }
        Ok(())
    }
}

/// Fanout sweeps of the effort model.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct EffortSettings {
    /// Liberty file under PDK_ROOT whose header sets the delay and slew thresholds
    pub thresholds: PathBuf,
    /// Fanouts of every sweep, in increasing order
    pub fanouts: Vec<u32>,
    /// Fanouts that the fit uses; the others are played back against the fit
    pub fit: Vec<u32>,
    /// Hold-out bound: the larger of this share of the measured delay (percent) and `error_ps`
    pub error_pct: f64,
    pub error_ps: f64,
    /// Stages of the measured cell between the shaping inverter and the driving stage, each driving its
    /// own fanout, so that the driving stage's input edge is one of the cell's own
    pub lead_stages: usize,
    /// Rise and fall time of the ideal ramp that drives the shaping inverter (s)
    pub ramp: f64,
    /// Start of the ramp (s)
    pub start: f64,
    /// Each level of the first run at fanout 1 lasts this long, to learn the slews (s)
    pub first_level: f64,
    /// Largest time step of the first run (s)
    pub first_step: f64,
    /// Each level lasts this many expected slews, plus `settle_extra`
    pub settle_slews: f64,
    pub settle_extra: f64,
    /// The largest time step is the fastest expected slew over this
    pub steps_per_slew: f64,
    /// A node has settled where it lies within this share of the supply from a rail
    pub settled_share: f64,
}

impl EffortSettings {
    /// Check the fanout lists, which the fit and the deck both rely on.
    pub fn check(&self) -> Result<()> {
        if self.fanouts.is_empty() || self.fanouts[0] < 1 || self.fanouts.windows(2).any(|w| w[1] <= w[0]) {
            bail!("effort fanouts {:?} must be increasing whole numbers from 1 up", self.fanouts);
        }
        if self.fit.len() < 3 || self.fit.iter().any(|h| !self.fanouts.contains(h)) {
            bail!("effort fit fanouts {:?} must be at least three of the fanouts {:?}", self.fit, self.fanouts);
        }
        if self.held_out().is_empty() {
            bail!("effort fit fanouts {:?} leave no fanout to play back", self.fit);
        }
        Ok(())
    }

    /// The fanouts left out of the fit.
    pub fn held_out(&self) -> Vec<u32> {
        self.fanouts.iter().copied().filter(|h| !self.fit.contains(h)).collect()
    }
}

/// Devices that explain the change of tau between corners.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TauSettings {
    /// Probed device that pulls a falling output down
    pub fall_device: String,
    /// Probed device that pulls a rising output up
    pub rise_device: String,
    /// Probed geometry of both
    pub geometry: String,
    /// Corner against which every ratio is taken
    pub reference: String,
}

/// NLDM tables: grids, refinement and the transient of each table point.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NldmSettings {
    /// The kit's Liberty file of each corner, under PDK_ROOT, whose index values start every grid
    pub liberty: BTreeMap<String, PathBuf>,
    /// Between-point bound: the larger of this share of the simulated value (percent) and `error_ps`
    pub error_pct: f64,
    pub error_ps: f64,
    /// Refinement rounds after the first grid, and the most index values an axis may hold
    pub rounds: usize,
    pub max_values: usize,
    /// A check between grid points whose ratio to its bound lies above this share, and within it, is
    /// followed up at the quarter points of its intervals
    pub follow_up: f64,
    /// Start of the input ramp (s)
    pub start: f64,
    /// Each level of the learning runs lasts this long, and their largest step is `learn_step` (s)
    pub learn_level: f64,
    pub learn_step: f64,
    /// Each level lasts the full input ramp, this many expected output slews, and `settle_extra`
    pub settle_slews: f64,
    pub settle_extra: f64,
    /// The largest time step is the fastest expected output slew over this
    pub steps_per_slew: f64,
    /// The output has settled where it lies within this share of the supply from a rail
    pub settled_share: f64,
    pub capacitance: CapacitanceSettings,
}

/// Pin capacitance by the charge over a full input swing, and its cross-check through a resistor.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapacitanceSettings {
    /// 20% to 80% time of the input ramp whose charge is integrated (s)
    pub slew: f64,
    /// Series resistor of the cross-check's step (ohm)
    pub resistor: f64,
}

impl NldmSettings {
    /// The kit Liberty file of a corner, which must exist.
    pub fn liberty_of(&self, corner: &str) -> Result<PathBuf> {
        let relative = self.liberty.get(corner).with_context(|| format!("[nldm] liberty names no file for corner {corner}"))?;
        let path = pdk_root()?.join(relative);
        if !path.is_file() {
            bail!("kit Liberty file {} of corner {corner} is missing", path.display());
        }
        Ok(path)
    }

    /// Check the limits that refinement and the decks rely on.
    pub fn check(&self) -> Result<()> {
        if !(self.error_pct > 0.0 && self.error_ps > 0.0) {
            bail!("[nldm] error_pct and error_ps must be positive");
        }
        if self.max_values < 2 {
            bail!("[nldm] max_values must be at least 2");
        }
        if !(self.follow_up > 0.0 && self.follow_up < 1.0) {
            bail!("[nldm] follow_up must lie between 0 and 1, not {}", self.follow_up);
        }
        for (name, value) in [("start", self.start), ("learn_level", self.learn_level), ("learn_step", self.learn_step), ("settle_slews", self.settle_slews), ("steps_per_slew", self.steps_per_slew), ("settled_share", self.settled_share), ("capacitance.slew", self.capacitance.slew), ("capacitance.resistor", self.capacitance.resistor)] {
            if !(value > 0.0 && value.is_finite()) {
                bail!("[nldm] {name} must be positive, not {value}");
            }
        }
        Ok(())
    }
}

impl Kit {
    /// Check that the tau devices are probed, with the polarity of their edge, and that the reference corner exists.
    pub fn check_tau(&self) -> Result<()> {
        let tau = &self.tau;
        for (name, polarity, edge) in [(&tau.fall_device, Polarity::N, "fall"), (&tau.rise_device, Polarity::P, "rise")] {
            let device = self.devices.iter().find(|d| &d.name == name).with_context(|| format!("tau {edge}_device {name} is not a probed device of kit {}", self.name))?;
            if device.polarity != polarity {
                bail!("tau {edge}_device {name} has the wrong polarity for a {edge}ing output");
            }
        }
        if !self.geometries.iter().any(|g| g.name == tau.geometry) {
            bail!("tau geometry {} is not a probed geometry of kit {}", tau.geometry, self.name);
        }
        self.corner(&tau.reference).context("tau reference corner")?;
        Ok(())
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub name: String,
    pub models: PathBuf,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    #[serde(rename = "device")]
    pub devices: Vec<Device>,
    #[serde(rename = "geometry")]
    pub geometries: Vec<Geometry>,
    pub probe: ProbeSettings,
    pub library: Library,
    pub effort: EffortSettings,
    pub tau: TauSettings,
    pub nldm: NldmSettings,
    pub liberty: LibertySettings,
    pub paths: PathSettings,
    #[serde(rename = "cell")]
    pub cells: Vec<Cell>,
}

/// Path cases: the ranges that the generator draws from, the gate, and each case's seed and cells.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathSettings {
    /// Fewest and most stages of a case
    pub stages: [usize; 2],
    /// Fewest and most side loads on each path net
    pub side_loads: [usize; 2],
    /// Wire capacitance of each net (fF), drawn evenly in its logarithm, as the two ranges below are
    pub wire_ff: [f64; 2],
    /// 20% to 80% time of the input ramp (ns)
    pub input_transition_ns: [f64; 2],
    /// Capacitance on the output port (fF)
    pub output_load_ff: [f64; 2],
    /// Gate: OpenSTA with HELVA's library within this share of ngspice's arrival (percent)
    pub error_pct: f64,
    /// Extra time of each transient past the arrival that HELVA's tables expect, as a share of it
    pub window_share: f64,
    /// The largest time step is the fastest slew that HELVA's tables expect over this
    pub steps_per_slew: f64,
    #[serde(rename = "case")]
    pub cases: Vec<PathCase>,
}

/// One case: its name, the seed that it is drawn from and the cells that it may use.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathCase {
    pub name: String,
    pub seed: u64,
    pub cells: Vec<String>,
}

impl PathSettings {
    /// Check the ranges and the cases against the kit's cells.
    pub fn check(&self, cells: &[Cell]) -> Result<()> {
        let [fewest, most] = self.stages;
        if fewest < 1 || most < fewest {
            bail!("[paths] stages {:?} must be an increasing pair from 1 up", self.stages);
        }
        if self.side_loads[1] < self.side_loads[0] {
            bail!("[paths] side_loads {:?} must be an increasing pair", self.side_loads);
        }
        for (name, [low, high]) in [("wire_ff", self.wire_ff), ("input_transition_ns", self.input_transition_ns), ("output_load_ff", self.output_load_ff)] {
            if !(low > 0.0 && high >= low && high.is_finite()) {
                bail!("[paths] {name} [{low}, {high}] must be a positive increasing pair");
            }
        }
        for (name, value) in [("error_pct", self.error_pct), ("window_share", self.window_share), ("steps_per_slew", self.steps_per_slew)] {
            if !(value > 0.0 && value.is_finite()) {
                bail!("[paths] {name} must be positive, not {value}");
            }
        }
        let mut names = Vec::new();
        for case in &self.cases {
            if case.name.is_empty() || !case.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || !case.name.starts_with(|c: char| c.is_ascii_alphabetic()) {
                bail!("[paths] case name {:?} must be a letter, then letters, digits and '_'", case.name);
            }
            if names.contains(&&case.name) {
                bail!("[paths] names case {} twice", case.name);
            }
            names.push(&case.name);
            if case.cells.is_empty() {
                bail!("[paths] case {} names no cell", case.name);
            }
            if let Some(unknown) = case.cells.iter().find(|c| !cells.iter().any(|k| &k.name == *c)) {
                bail!("[paths] case {} names {unknown}, which is no cell of the kit", case.name);
            }
        }
        Ok(())
    }

    pub fn case(&self, name: &str) -> Result<&PathCase> {
        self.cases.iter().find(|c| c.name == name).with_context(|| {
            let known: Vec<&str> = self.cases.iter().map(|c| c.name.as_str()).collect();
            format!("[paths] has no case {name} (it has {})", known.join(", "))
        })
    }
}

/// The folder that holds sky130A, from PDK_ROOT.
pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var_os("PDK_ROOT").filter(|v| !v.is_empty()).context("PDK_ROOT is not set; it must name the folder that holds sky130A")?;
    Ok(PathBuf::from(root))
}

/// Boltzmann constant over the electron charge, in V/K.
pub const K_OVER_Q: f64 = 8.617_333_262e-5;

/// Thermal voltage at a temperature in degrees Celsius.
pub fn thermal_voltage(temp_c: f64) -> f64 {
    K_OVER_Q * (temp_c + 273.15)
}

impl Kit {
    /// Read `kit/NAME.toml` below the project root.
    pub fn load(root: &Path, name: &str) -> Result<Kit> {
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("kit name {name:?} is not a plain name");
        }
        let path = root.join("kit").join(format!("{name}.toml"));
        if !path.exists() {
            bail!("unknown kit {name}: there is no {}", path.display());
        }
        let text = std::fs::read_to_string(&path)?;
        let kit: Kit = toml::from_str(&text).with_context(|| format!("kit file {}", path.display()))?;
        if kit.name != name {
            bail!("kit file {} names itself {}", path.display(), kit.name);
        }
        Ok(kit)
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners.iter().find(|c| c.name == name).with_context(|| {
            let known: Vec<&str> = self.corners.iter().map(|c| c.name.as_str()).collect();
            format!("kit {} has no corner {name} (it has {})", self.name, known.join(", "))
        })
    }

    pub fn cell(&self, name: &str) -> Result<&Cell> {
        self.cells.iter().find(|c| c.name == name).with_context(|| {
            let known: Vec<&str> = self.cells.iter().map(|c| c.name.as_str()).collect();
            format!("kit {} has no cell {name} (it has {})", self.name, known.join(", "))
        })
    }

    /// The model library in the PDK, which must exist.
    pub fn model_library(&self) -> Result<PathBuf> {
        let path = pdk_root()?.join(&self.models);
        if !path.is_file() {
            bail!("model library {} is missing (PDK_ROOT is {})", path.display(), std::env::var("PDK_ROOT").unwrap_or_default());
        }
        Ok(path)
    }

    /// The lines that load one corner's models on their own.
    pub fn corner_models(&self, corner: &Corner) -> Result<Models> {
        Ok(Models::Library { file: self.model_library()?, section: corner.section.clone() })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn corners_equal_the_signoff_limits() {
        #[derive(Deserialize)]
        struct LimitCorner {
            name: String,
            process: String,
            vdd: f64,
            temp: f64,
        }
        #[derive(Deserialize)]
        struct Limits {
            corner: Vec<LimitCorner>,
        }
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        let text = std::fs::read_to_string(root().join("signoff/helva.limits.toml")).unwrap();
        let limits: Limits = toml::from_str(&text).unwrap();
        assert_eq!(kit.corners.len(), limits.corner.len());
        for (ours, locked) in kit.corners.iter().zip(&limits.corner) {
            assert_eq!(ours.name, locked.name);
            assert_eq!(ours.section, locked.process);
            assert_eq!(ours.vdd, locked.vdd);
            assert_eq!(ours.temp, locked.temp);
        }
    }

    #[test]
    fn effort_bound_equals_the_signoff_limits() {
        #[derive(Deserialize)]
        struct Bounds {
            arc_error_pct: f64,
            arc_error_ps: f64,
        }
        #[derive(Deserialize)]
        struct Limits {
            limits: Bounds,
        }
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        let text = std::fs::read_to_string(root().join("signoff/helva.limits.toml")).unwrap();
        let limits: Limits = toml::from_str(&text).unwrap();
        assert_eq!(kit.effort.error_pct, limits.limits.arc_error_pct);
        assert_eq!(kit.effort.error_ps, limits.limits.arc_error_ps);
        kit.effort.check().unwrap();
        assert_eq!(kit.effort.held_out(), [3, 5, 8]);
    }

    #[test]
    fn bad_fanout_lists_fail() {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        let with = |fanouts: &[u32], fit: &[u32]| {
            let mut effort = kit.effort.clone();
            effort.fanouts = fanouts.to_vec();
            effort.fit = fit.to_vec();
            effort.check()
        };
        assert!(with(&[1, 2, 3, 4], &[1, 2, 4]).is_ok());
        assert!(with(&[1, 2, 2, 4], &[1, 2, 4]).is_err());
        assert!(with(&[0, 2, 3, 4], &[2, 3, 4]).is_err());
        assert!(with(&[1, 2, 3, 4], &[1, 2, 5]).is_err());
        assert!(with(&[1, 2, 4], &[1, 2, 4]).is_err());
        assert!(with(&[1, 2, 3, 4], &[1, 2]).is_err());
    }

    #[test]
    fn wrong_kit_name_fails() {
        let err = Kit::load(&root(), "nokit").unwrap_err();
        assert!(err.to_string().contains("unknown kit nokit"), "{err}");
        assert!(Kit::load(&root(), "../kit/sky130hd").is_err());
    }

    #[test]
    fn unknown_cell_fails() {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        assert_eq!(kit.cell("nand3_1").unwrap().output, "Y");
        let err = kit.cell("nocell").unwrap_err().to_string();
        assert!(err.contains("no cell nocell") && err.contains("inv_2"), "{err}");
    }

    #[test]
    fn arcs_are_listed_once_with_labels() {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        let counts: Vec<usize> = kit.cells.iter().map(|c| c.arcs.len()).collect();
        assert_eq!(counts, [1, 3, 2, 5, 6, 4]);
        let a21oi = kit.cell("a21oi_2").unwrap();
        let labels: Vec<String> = a21oi.arcs.iter().map(|arc| a21oi.arc_label(arc)).collect();
        assert_eq!(labels, ["A1", "A2", "B1.A1=0.A2=0", "B1.A1=0.A2=1", "B1.A1=1.A2=0"]);
        assert_eq!(a21oi.arcs[3].when(), "!A1&A2");
    }

    #[test]
    fn bad_arcs_fail() {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        let inputs: Vec<String> = ["A1", "A2", "B1"].map(String::from).to_vec();
        let good = kit.cell("a21oi_2").unwrap().clone();
        good.check_arcs(&inputs).unwrap();

        // Break one thing at a time
        let broken = |edit: &dyn Fn(&mut Cell)| {
            let mut cell = good.clone();
            edit(&mut cell);
            cell.check_arcs(&inputs).unwrap_err().to_string()
        };
        assert!(broken(&|c| c.arcs[0].pin = "C1".into()).contains("C1 is not an input pin"));
        assert!(broken(&|c| { c.arcs[0].side.remove("B1"); }).contains("side input B1 has no state"));
        assert!(broken(&|c| { c.arcs[0].side.insert("B1".into(), 2); }).contains("set to 2"));
        assert!(broken(&|c| { c.arcs[0].side.insert("A1".into(), 0); }).contains("A1 is given a side state"));
        assert!(broken(&|c| { c.arcs[0].side.insert("D".into(), 0); }).contains("D is given a side state"));
        assert!(broken(&|c| c.arcs[3].side = c.arcs[2].side.clone()).contains("twice"));
        assert!(broken(&|c| c.arcs.clear()).contains("has no arc"));
    }

    #[test]
    fn unknown_corner_fails() {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        assert!(kit.corner("tt").is_ok());
        assert!(kit.corner("sf").is_err());
    }

    #[test]
    fn tau_devices_are_probed_with_their_edges_polarity() {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        kit.check_tau().unwrap();
        let broken = |edit: &dyn Fn(&mut Kit)| {
            let mut kit = kit.clone();
            edit(&mut kit);
            format!("{:#}", kit.check_tau().unwrap_err())
        };
        assert!(broken(&|k| k.tau.fall_device = "pfet_01v8_hvt".into()).contains("wrong polarity"));
        assert!(broken(&|k| k.tau.rise_device = "nfet_01v8".into()).contains("wrong polarity"));
        assert!(broken(&|k| k.tau.fall_device = "nfet_05v0".into()).contains("not a probed device"));
        assert!(broken(&|k| k.tau.geometry = "short".into()).contains("not a probed geometry"));
        assert!(broken(&|k| k.tau.reference = "sf".into()).contains("no corner sf"));
    }

    #[test]
    fn bad_paths_settings_fail() {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        kit.paths.check(&kit.cells).unwrap();

        // Break one range or case at a time
        let broken = |what: &str, edit: &dyn Fn(&mut PathSettings), reason: &str| {
            let mut paths = kit.paths.clone();
            edit(&mut paths);
            let error = paths.check(&kit.cells).expect_err(what).to_string();
            assert!(error.contains(reason), "{what}: {error}");
            println!("{what}: {error}");
        };
        broken("stages reversed", &|p| p.stages = [12, 8], "stages [12, 8] must be an increasing pair");
        broken("no stage", &|p| p.stages = [0, 0], "stages [0, 0] must be an increasing pair from 1 up");
        broken("side loads reversed", &|p| p.side_loads = [3, 0], "side_loads [3, 0]");
        broken("negative wire", &|p| p.wire_ff = [-0.5, 10.0], "wire_ff [-0.5, 10] must be a positive increasing pair");
        broken("zero wire", &|p| p.wire_ff = [0.0, 10.0], "wire_ff [0, 10]");
        broken("wire reversed", &|p| p.wire_ff = [10.0, 0.5], "wire_ff [10, 0.5]");
        broken("zero input transition", &|p| p.input_transition_ns = [0.0, 0.2], "input_transition_ns [0, 0.2]");
        broken("output load reversed", &|p| p.output_load_ff = [20.0, 2.0], "output_load_ff [20, 2]");
        broken("zero gate", &|p| p.error_pct = 0.0, "error_pct must be positive");
        broken("unknown cell", &|p| p.cases[0].cells.push("nand9_1".into()), "case no_inv_2 names nand9_1, which is no cell of the kit");
        broken("no cell", &|p| p.cases[6].cells.clear(), "case ci_a names no cell");
        broken("duplicate name", &|p| p.cases[7].name = "ci_a".into(), "names case ci_a twice");
        broken("bad name", &|p| p.cases[7].name = "7b".into(), "case name \"7b\" must be a letter");
    }

    #[test]
    fn thermal_voltage_at_room_temperature() {
        assert!((thermal_voltage(27.0) - 0.025865).abs() < 2e-6);
    }
}
