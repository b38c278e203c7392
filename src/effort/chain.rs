// Equal-stage-effort chain decks

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::engine::{Deck, Measures, Models, template};
use crate::extract::Netlist;
use crate::kit::{Arc, Cell, Corner, EDGES, EffortSettings, edge_name};
use crate::kit::Thresholds;

/// Load switch resistances (ohm).
pub const ON: f64 = 1.0;
pub const OFF: f64 = 1e9;

/// The shaping stage between the ideal ramp and the chain.
pub const SHAPER: &str = "inv_2";

/// One arc of one cell at one corner, with everything its deck needs.
pub struct Chain<'a> {
    pub cell: &'a Cell,
    pub arc: &'a Arc,
    pub corner: &'a Corner,
    pub settings: &'a EffortSettings,
    pub thresholds: &'a Thresholds,
    pub models: &'a Models,
    pub stage: &'a Netlist,
    pub shaper: &'a Netlist,
}

/// Measured delays and slews of the measured stage at one fanout (s).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub fanout: u32,
    pub delay_rise: f64,
    pub delay_fall: f64,
    pub slew_rise: f64,
    pub slew_fall: f64,
    pub input_slew_rise: f64,
    pub input_slew_fall: f64,
}

impl Point {
    pub fn delay(&self, rising: bool) -> f64 {
        if rising { self.delay_rise } else { self.delay_fall }
    }
}

/// Measures of one fanout, in the order of Point's fields after the fanout, and the settle flag.
const MEASURES: [&str; 7] = ["dr", "df", "slr", "slf", "sir", "sif", "ok"];

pub fn measure_names(fanouts: &[u32]) -> Vec<String> {
    fanouts.iter().flat_map(|h| MEASURES.iter().map(move |m| format!("{m}_h{h}"))).collect()
}

impl Chain<'_> {
    /// A name for the deck: corner, cell and arc in letters, digits, '-' and '_'.
    pub fn deck_name(&self) -> String {
        let label = self.cell.arc_label(self.arc).replace('.', "_").replace('=', "-");
        format!("effort-{}-{}-{label}", self.corner.name, self.cell.name)
    }

    // Nets whose load copies are switched, with the tag of their copies: the measured stage's output,
    // the driving stage's output and each lead stage's output
    fn switched_nets(&self) -> Vec<(String, String)> {
        let mut nets = vec![("c".to_string(), "load".to_string()), ("b".to_string(), "dload".to_string())];
        nets.extend((1..=self.settings.lead_stages).map(|k| (format!("p{k}"), format!("lload{k}_"))));
        nets
    }

    // Nets of one instance of the measured cell
    fn pins(&self, input: &str, output: &str) -> BTreeMap<&str, String> {
        let mut pins: BTreeMap<&str, String> = self.arc.side.iter().map(|(pin, level)| (pin.as_str(), if *level == 0 { "0" } else { "vdd" }.to_string())).collect();
        pins.insert(&self.arc.pin, input.to_string());
        pins.insert(&self.cell.output, output.to_string());
        pins
    }

    /// Render the deck: the chain, the load switches, and one transient per fanout.
    pub fn deck(&self, root: &Path) -> Result<Deck> {
        let template_path = root.join("decks/effort.sp");
        let template_text = std::fs::read_to_string(&template_path).with_context(|| format!("deck template {} is missing", template_path.display()))?;
        let settings = self.settings;
        let largest = *settings.fanouts.last().unwrap();

        // Stages: the shaper, the lead stages of the cell, which give the driving stage an input of
        // its own kind, the driving stage and the measured stage. Nets run a, p1, p2, ..., b, c.
        let shaper_pins: BTreeMap<&str, String> = [("A", "in".to_string()), ("Y", "a".to_string())].into_iter().collect();
        let leads = settings.lead_stages;
        let lead_net = |k: usize| if k == 0 { "a".to_string() } else { format!("p{k}") };
        let mut stages = vec![self.shaper.instance("shape", &shaper_pins)?];
        for k in 1..=leads {
            stages.push(self.stage.instance(&format!("lead{k}"), &self.pins(&lead_net(k - 1), &lead_net(k)))?);
        }
        stages.push(self.stage.instance("drive", &self.pins(&lead_net(leads), "b"))?);
        stages.push(self.stage.instance("measure", &self.pins("b", "c"))?);

        // Loads: the measured stage always drives copy 1; every stage gains copies 2 and up as the fanout grows
        let mut loads = vec![self.stage.instance("load1", &self.pins("c", "y1"))?];
        for copy in 2..=largest {
            for (net, tag) in self.switched_nets() {
                loads.push(format!("r{tag}{copy} {net} {net}_{tag}{copy} {OFF:e}"));
                loads.push(self.stage.instance(&format!("{tag}{copy}"), &self.pins(&format!("{net}_{tag}{copy}"), &format!("y_{tag}{copy}")))?);
            }
        }

        let mut cells = self.shaper.text.clone();
        if self.stage.name != self.shaper.name {
            cells.push_str("\n\n");
            cells.push_str(&self.stage.text);
        }

        let values: BTreeMap<String, String> = [
            ("cell", self.cell.name.clone()),
            ("arc", format!("{} {}", self.cell.arc_label(self.arc), self.arc.sense.liberty())),
            ("corner", self.corner.name.clone()),
            ("fingerprint", self.models.fingerprint()?),
            ("models", self.models.deck_lines()),
            ("temp", format!("{}", self.corner.temp)),
            ("cells", cells),
            ("vdd", format!("{}", self.corner.vdd)),
            ("start", format!("{:e}", settings.start)),
            ("ramp", format!("{:e}", settings.ramp)),
            ("stages", stages.join("\n")),
            ("loads", loads.join("\n")),
            ("runs", self.runs()),
        ]
        .into_iter()
        .map(|(k, v)| (k.to_string(), v))
        .collect();
        let text = template::render("decks/effort.sp", &template_text, &values)?;
        Deck::new(&self.deck_name(), &text, measure_names(&settings.fanouts))
    }

    // The edges of the measured stage's input (b) and output (c) in the transient whose ideal input
    // rises or falls: the shaper inverts, and each stage of the cell inverts where the arc does
    fn edges(&self, input_rising: bool) -> (bool, bool) {
        let inverting = self.arc.sense.inverting();
        let cell_stages = self.settings.lead_stages + 1;
        let b_rising = !input_rising != (inverting && cell_stages % 2 == 1);
        (b_rising, b_rising != inverting)
    }

    // Measures of one transient, which switches one edge down the chain: the measured stage's delay and
    // output slew of that edge, its input slew, and, where `settle` is set, the nets at the end of the
    // level, named with `tag`
    fn measures(&self, suffix: &str, input_rising: bool, settle: Option<&str>) -> String {
        let vdd = self.corner.vdd;
        let level = |share: f64| format!("{:.6}", share * vdd);
        let letter = |rising: bool| if rising { "r" } else { "f" };
        let (b_rising, c_rising) = self.edges(input_rising);
        let mut text = String::new();
        let (input_share, output_share) = self.thresholds.delay_levels(b_rising, c_rising);
        let _ = writeln!(
            text,
            "meas tran d{}_{suffix} trig v(b) val={} {}=1 targ v(c) val={} {}=1",
            letter(c_rising),
            level(input_share),
            edge_name(b_rising),
            level(output_share),
            edge_name(c_rising)
        );
        for (net, prefix, rising) in [("c", "sl", c_rising), ("b", "si", b_rising)] {
            let (lower, upper) = self.thresholds.slew_levels(rising);
            let (first, second) = if rising { (lower, upper) } else { (upper, lower) };
            let _ = writeln!(
                text,
                "meas tran {prefix}{}_{suffix} trig v({net}) val={} {edge}=1 targ v({net}) val={} {edge}=1",
                letter(rising),
                level(first),
                level(second),
                edge = edge_name(rising)
            );
        }
        if let Some(tag) = settle {
            for net in ["b", "c"] {
                let _ = writeln!(text, "meas tran {net}end{tag}_{suffix} find v({net}) at=$&last");
            }
        }
        text
    }

    // One transient from the operating point with the ideal input at its starting level, its measures,
    // and the measures kept in the const plot, because each transient makes a plot of its own
    fn transient(&self, suffix: &str, input_rising: bool, tran: &str, settle: Option<&str>) -> String {
        let vdd = self.corner.vdd;
        let settings = self.settings;
        let (from, to) = if input_rising { (0.0, vdd) } else { (vdd, 0.0) };
        let mut text = format!("alter @vin[pulse] = [ {from} {to} {:e} {:e} {:e} 1 2 ]\n{tran}\n", settings.start, settings.ramp, settings.ramp);
        let measures = self.measures(suffix, input_rising, settle);
        text.push_str(&measures);
        text.push_str("set run = $curplot\nsetplot const\n");
        for line in measures.lines() {
            let name = line.split_whitespace().nth(2).unwrap();
            let _ = writeln!(text, "let {name} = {{$run}}.{name}");
        }
        text.push_str("destroy all\n");
        text
    }

    // The control block: a first pair of transients at fanout 1 with long levels to learn the slews,
    // then a pair per fanout whose level follows the slowest slew expected there and whose largest
    // step follows the fastest. Each output edge is timed in a transient of its own from the operating
    // point, as a Liberty table and a path stage mean it, and never after an earlier edge, which on
    // stacked cells leaves charge on the inner nodes.
    fn runs(&self) -> String {
        let settings = self.settings;
        let vdd = self.corner.vdd;
        let near = format!("{:.6}", settings.settled_share * vdd);
        let mut text = String::new();

        // First pair
        let first_stop = settings.start + settings.ramp + settings.first_level;
        let _ = writeln!(text, "* First runs at fanout 1");
        for input_rising in EDGES {
            text.push_str(&self.transient("first", input_rising, &format!("tran {step:e} {first_stop:e} 0 {step:e}", step = settings.first_step), None));
        }
        text.push_str(&slew_bounds("first"));

        let mut previous = 1;
        for &fanout in &settings.fanouts {
            let suffix = format!("h{fanout}");
            let _ = writeln!(text, "\n* Fanout {fanout}");
            for copy in 2..=*settings.fanouts.last().unwrap() {
                let value = if copy <= fanout { ON } else { OFF };
                for (_, tag) in self.switched_nets() {
                    let _ = writeln!(text, "alter r{tag}{copy} = {value:e}");
                }
            }
            let _ = writeln!(
                text,
                "let expect = expect*{fanout}/{previous}\n\
                 let fastest = fastest*{fanout}/{previous}\n\
                 let half = {}*expect+{:e}\n\
                 let last = {:e}+half\n\
                 let stop = last+{:e}\n\
                 let tmax = fastest/{}",
                settings.settle_slews,
                settings.settle_extra,
                settings.start + settings.ramp,
                settings.settle_extra,
                settings.steps_per_slew,
            );
            for input_rising in EDGES {
                let tag = if input_rising { "r" } else { "f" };
                text.push_str(&self.transient(&suffix, input_rising, "tran $&tmax $&stop 0 $&tmax", Some(tag)));
            }

            // Settled: both nets within `near` of a rail at the end of each transient
            let settled: Vec<String> = ["bendr", "cendr", "bendf", "cendf"]
                .iter()
                .map(|net| format!("((abs({net}_{suffix}) lt {near})+(abs({net}_{suffix}-{vdd}) lt {near}))"))
                .collect();
            let _ = writeln!(text, "let ok_{suffix} = {}", settled.join("*"));
            text.push_str(&slew_bounds(&suffix));
            previous = fanout;
        }
        text.trim_end().to_string()
    }
}

// The largest and the smallest of the four slews of a pair of runs, kept in the const plot, as the
// next pair's expected slew, which sets its level, and its fastest, which sets its step
fn slew_bounds(suffix: &str) -> String {
    let mut text = format!("let expect = slr_{suffix}\nlet fastest = slr_{suffix}\n");
    for name in ["slf", "sir", "sif"] {
        let _ = writeln!(text, "if {name}_{suffix} gt expect\nlet expect = {name}_{suffix}\nend");
        let _ = writeln!(text, "if {name}_{suffix} lt fastest\nlet fastest = {name}_{suffix}\nend");
    }
    text
}

/// Read the points of a deck's measures. A fanout whose nets had not settled at the end of a level,
/// or with a delay or slew that is not positive, fails the arc.
pub fn points(measures: &Measures, fanouts: &[u32]) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for &fanout in fanouts {
        let get = |name: &str| -> Result<f64> {
            let key = format!("{name}_h{fanout}");
            measures.get(&key).copied().with_context(|| format!("measure {key} is missing"))
        };
        if get("ok")? != 1.0 {
            bail!("at fanout {fanout} a net had not settled within a level, so the window was too short");
        }
        let point = Point {
            fanout,
            delay_rise: get("dr")?,
            delay_fall: get("df")?,
            slew_rise: get("slr")?,
            slew_fall: get("slf")?,
            input_slew_rise: get("sir")?,
            input_slew_fall: get("sif")?,
        };
        let values = [point.delay_rise, point.delay_fall, point.slew_rise, point.slew_fall, point.input_slew_rise, point.input_slew_fall];
        if values.iter().any(|v| !(*v > 0.0)) {
            bail!("at fanout {fanout} a delay or slew is not positive: {point:?}");
        }
        points.push(point);
    }
    Ok(points)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    const NAND: &str = "* nand\n.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n";
    const INV: &str = "* inv\n.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n";

    // Levels that differ per edge, so that a swapped edge shows in the text
    fn thresholds() -> Thresholds {
        Thresholds {
            input_rise: 40.0,
            input_fall: 60.0,
            output_rise: 45.0,
            output_fall: 55.0,
            slew_lower_rise: 10.0,
            slew_lower_fall: 20.0,
            slew_upper_rise: 90.0,
            slew_upper_fall: 80.0,
        }
    }

    #[test]
    fn ports_and_instances() {
        let nand = Netlist::new("sky130_fd_sc_hd__nand3_1", NAND, Path::new("nand.spice")).unwrap();
        assert_eq!(nand.ports, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        let pins: BTreeMap<&str, String> = [("A", "b"), ("B", "vdd"), ("C", "vdd"), ("Y", "c")].into_iter().map(|(k, v)| (k, v.to_string())).collect();
        assert_eq!(nand.instance("measure", &pins).unwrap(), "xmeasure b vdd vdd 0 0 vdd vdd c sky130_fd_sc_hd__nand3_1");

        // Refuse a port with no net, a driven supply and an unknown pin
        let mut short = pins.clone();
        short.remove("C");
        assert!(nand.instance("m", &short).unwrap_err().to_string().contains("port C is neither"));
        let mut supply = pins.clone();
        supply.insert("VPWR", "in".into());
        assert!(nand.instance("m", &supply).unwrap_err().to_string().contains("VPWR is a supply"));
        let mut extra = pins.clone();
        extra.insert("D", "0".into());
        assert!(nand.instance("m", &extra).unwrap_err().to_string().contains("no port D"));
    }

    #[test]
    fn missing_or_garbled_subckt_fails() {
        assert!(Netlist::new("sky130_fd_sc_hd__nor2_4", NAND, Path::new("nand.spice")).unwrap_err().to_string().contains("defines no subcircuit"));
        let garbled = NAND.replace("VPWR Y\n", "VPWR Y w=1\n");
        assert!(Netlist::new("sky130_fd_sc_hd__nand3_1", &garbled, Path::new("nand.spice")).is_err());
        let empty = ".subckt sky130_fd_sc_hd__nand3_1\n.ends\n";
        assert!(Netlist::new("sky130_fd_sc_hd__nand3_1", empty, Path::new("nand.spice")).is_err());
    }

    #[test]
    fn deck_measures_at_the_header_levels_on_the_right_edges() {
        let kit = Kit::load(&root(), "sky130hd").unwrap();
        let cell = kit.cell("nand3_1").unwrap();
        let corner = kit.corner("tt").unwrap();
        let models = Models::Inline { text: "* no models\n".into(), base: PathBuf::from("/") };
        let stage = Netlist::new("sky130_fd_sc_hd__nand3_1", NAND, Path::new("nand.spice")).unwrap();
        let shaper = Netlist::new("sky130_fd_sc_hd__inv_2", INV, Path::new("inv.spice")).unwrap();
        let thresholds = thresholds();
        let chain = Chain { cell, arc: &cell.arcs[1], corner, settings: &kit.effort, thresholds: &thresholds, models: &models, stage: &stage, shaper: &shaper };
        let deck = chain.deck(&root()).unwrap();
        assert_eq!(deck.name, "effort-tt-nand3_1-B");
        println!("{}", deck.text);

        // An inverting arc: the rising output follows a falling input
        assert!(deck.text.contains("meas tran dr_h3 trig v(b) val=1.080000 fall=1 targ v(c) val=0.810000 rise=1"));
        assert!(deck.text.contains("meas tran df_h3 trig v(b) val=0.720000 rise=1 targ v(c) val=0.990000 fall=1"));
        assert!(deck.text.contains("meas tran slr_h3 trig v(c) val=0.180000 rise=1 targ v(c) val=1.620000 rise=1"));
        assert!(deck.text.contains("meas tran slf_h3 trig v(c) val=1.440000 fall=1 targ v(c) val=0.360000 fall=1"));

        // Side inputs tied to the arc's state, and real load copies switched in at fanout 3
        assert!(deck.text.contains("xmeasure vdd b vdd 0 0 vdd vdd c sky130_fd_sc_hd__nand3_1"));
        assert!(deck.text.contains("xshape in 0 0 vdd vdd a sky130_fd_sc_hd__inv_2\nxlead1 vdd a vdd 0 0 vdd vdd p1 sky130_fd_sc_hd__nand3_1\nxdrive vdd p1 vdd 0 0 vdd vdd b sky130_fd_sc_hd__nand3_1\n"));
        assert!(deck.text.contains("rload8 c c_load8 1e9\nxload8 vdd c_load8 vdd 0 0 vdd vdd y_load8 sky130_fd_sc_hd__nand3_1"));
        assert!(deck.text.contains("rdload8 b b_dload8 1e9\nxdload8 vdd b_dload8 vdd 0 0 vdd vdd y_dload8 sky130_fd_sc_hd__nand3_1"));
        assert!(deck.text.contains("rlload1_8 p1 p1_lload1_8 1e9\nxlload1_8 vdd p1_lload1_8 vdd 0 0 vdd vdd y_lload1_8 sky130_fd_sc_hd__nand3_1"));
        let fanout3 = deck.text.split("* Fanout 3\n").nth(1).unwrap();
        assert!(fanout3.starts_with("alter rload2 = 1e0\nalter rdload2 = 1e0\nalter rlload1_2 = 1e0\nalter rload3 = 1e0\nalter rdload3 = 1e0\nalter rlload1_3 = 1e0\nalter rload4 = 1e9\n"), "{fanout3}");
        assert!(!deck.text.contains(" m="));
        assert_eq!(deck.measures.len(), 7 * kit.effort.fanouts.len());

        // Each output edge in a transient of its own from the operating point: the ideal input holds
        // its new level past the end of the run, the rising output follows the rising ideal input
        // (through the shaper, a lead stage and the driving stage), and the settle flag needs both
        // nets at a rail at the end of both transients
        let rising_run = fanout3.split("alter @vin[pulse] = [ 0 1.8 5e-11 2e-11 2e-11 1 2 ]\ntran $&tmax $&stop 0 $&tmax\n").nth(1).unwrap();
        assert!(rising_run.starts_with("meas tran dr_h3 "), "{rising_run}");
        let falling_run = rising_run.split("alter @vin[pulse] = [ 1.8 0 5e-11 2e-11 2e-11 1 2 ]\ntran $&tmax $&stop 0 $&tmax\n").nth(1).unwrap();
        assert!(falling_run.starts_with("meas tran df_h3 "), "{falling_run}");
        assert!(!falling_run.split("* Fanout").next().unwrap().contains("meas tran dr_h3"));
        assert_eq!(deck.text.matches("\ntran ").count(), 2 + 2 * kit.effort.fanouts.len());
        assert_eq!(deck.text.matches("alter @vin[pulse]").count(), 2 + 2 * kit.effort.fanouts.len());
        assert!(deck.text.contains("let ok_h3 = ((abs(bendr_h3) lt 0.036000)+(abs(bendr_h3-1.8) lt 0.036000))*((abs(cendr_h3) lt 0.036000)+(abs(cendr_h3-1.8) lt 0.036000))*((abs(bendf_h3) lt 0.036000)"));

        // A positive arc: both edges in the same sense
        let xnor = kit.cell("xnor2_1").unwrap();
        let stage = Netlist::new("sky130_fd_sc_hd__xnor2_1", ".subckt sky130_fd_sc_hd__xnor2_1 A B VGND VNB VPB VPWR Y\n.ends\n", Path::new("x.spice")).unwrap();
        let chain = Chain { cell: xnor, arc: &xnor.arcs[1], stage: &stage, ..chain };
        let deck = chain.deck(&root()).unwrap();
        assert_eq!(deck.name, "effort-tt-xnor2_1-A_B-1");
        assert!(deck.text.contains("meas tran dr_h1 trig v(b) val=0.720000 rise=1 targ v(c) val=0.810000 rise=1"));
        assert!(deck.text.contains("xmeasure b vdd 0 0 vdd vdd c sky130_fd_sc_hd__xnor2_1"));
    }

    fn measures(fanouts: &[u32]) -> Measures {
        let mut measures = Measures::new();
        for h in fanouts {
            for (index, name) in MEASURES.iter().enumerate() {
                let value = if *name == "ok" { 1.0 } else { (index as f64 + 1.0) * *h as f64 * 1e-12 };
                measures.insert(format!("{name}_h{h}"), value);
            }
        }
        measures
    }

    #[test]
    fn points_read_back_and_refuse_bad_runs() {
        let fanouts = [1, 2];
        let points = points(&measures(&fanouts), &fanouts).unwrap();
        assert_eq!(points[1].delay_rise, 2e-12);
        assert_eq!(points[1].delay_fall, 4e-12);
        assert_eq!(points[1].input_slew_fall, 12e-12);

        // An unsettled net, a missing measure and a negative delay each fail
        let mut unsettled = measures(&fanouts);
        unsettled.insert("ok_h2".into(), 0.0);
        assert!(super::points(&unsettled, &fanouts).unwrap_err().to_string().contains("not settled"));
        let mut missing = measures(&fanouts);
        missing.remove("slf_h1");
        assert!(super::points(&missing, &fanouts).unwrap_err().to_string().contains("slf_h1"));
        let mut negative = measures(&fanouts);
        negative.insert("df_h1".into(), -1e-12);
        assert!(super::points(&negative, &fanouts).unwrap_err().to_string().contains("not positive"));
    }
}
