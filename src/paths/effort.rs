// Effort prediction of a path from the effort table and the measured pin capacitances

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::Path;

use super::case::{Case, OUTPUT, Stage};
use crate::effort::Listed;
use crate::kit::{Kit, edge_name};
use crate::nldm::tables::CellTables;
use crate::table::Table;

/// g, p and the tau of its output edge, for one arc edge of the effort table.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Effort {
    pub g: f64,
    pub p: f64,
    /// s
    pub tau: f64,
}

/// The effort table of one corner, by (cell, arc label, edge).
pub type EffortTable = BTreeMap<(String, String, String), Effort>;

/// Read `build/effort/CORNER.csv`, which `helva effort` writes. Rows of another corner, a row given
/// twice and a row whose g, p or tau is missing or not positive fail.
pub fn read_table(path: &Path, corner: &str) -> Result<EffortTable> {
    parse_table(&Table::read(path).with_context(|| format!("effort table of {corner}; run helva effort --corner {corner}"))?, corner)
}

pub fn parse_table(csv: &Table, corner: &str) -> Result<EffortTable> {
    let mut table = EffortTable::new();
    for row in csv.rows() {
        let at = format!("{} line {}", csv.origin, row.line());
        if row.text("corner")? != corner {
            bail!("{at}: a row of corner {} in the table of {corner}", row.text("corner")?);
        }
        let key = (row.text("cell")?.to_string(), row.text("arc")?.to_string(), row.text("edge")?.to_string());
        if !["rise", "fall"].contains(&key.2.as_str()) {
            bail!("{at}: edge {:?} is neither rise nor fall", key.2);
        }
        let effort = Effort { g: row.number("g")?, p: row.number("p")?, tau: row.number("tau_ps")? * 1e-12 };
        if !(effort.g > 0.0 && effort.p.is_finite() && effort.tau > 0.0 && effort.g.is_finite() && effort.tau.is_finite()) {
            bail!("{at}: g {}, p {} and tau {} ps must be finite, with g and tau positive", effort.g, effort.p, effort.tau * 1e12);
        }
        if table.insert(key.clone(), effort).is_some() {
            bail!("{at}: {}/{}/{} stands twice", key.0, key.1, key.2);
        }
    }
    Ok(table)
}

/// The effort model's delay of one stage, or the listed miss that holds it back.
#[derive(Clone, Debug, PartialEq)]
pub enum Predicted {
    Delay { h: f64, delay: f64 },
    HeldBack(String),
}

// Mean capacitance of an input pin (F)
fn pin_capacitance(tables: &BTreeMap<String, CellTables>, cell: &str, pin: &str) -> Result<f64> {
    let cell_tables = tables.get(cell).with_context(|| format!("no tables of {cell}"))?;
    let found = cell_tables.capacitance.iter().find(|c| c.pin == pin).with_context(|| format!("the tables of {cell} hold no capacitance of pin {pin}"))?;
    Ok(found.mean * 1e-12)
}

/// Electrical effort of a stage: its output net's wire, load pins and output load over its own input
/// pin, every pin at its mean capacitance, as the effort sweeps load a stage with copies of its own pin.
pub fn electrical_effort(kit: &Kit, case: &Case, stage: &Stage, tables: &BTreeMap<String, CellTables>) -> Result<f64> {
    let mut load = *case.wires.get(&stage.output).with_context(|| format!("case {} has no wire on {}", case.name, stage.output))?;
    for (instance, pin) in case.loads(kit, &stage.output)? {
        load += pin_capacitance(tables, &instance.cell, &pin)?;
    }
    if stage.output == OUTPUT {
        load += case.output_load;
    }
    Ok(load / pin_capacitance(tables, &stage.cell, &stage.pin)?)
}

/// The effort model's delay of every stage for one input edge: tau (g h + p) of the stage's arc and
/// output edge. A stage whose arc edge the pending list names as an effort miss at this corner is held
/// back with that row; one that the table lacks otherwise fails.
pub fn predict(kit: &Kit, case: &Case, stages: &[Stage], tables: &BTreeMap<String, CellTables>, effort: &EffortTable, listed: &[Listed], corner: &str, input_rising: bool) -> Result<Vec<Predicted>> {
    let mut rising = input_rising;
    let mut result = Vec::new();
    for stage in stages {
        rising = rising != stage.inverting;
        let edge = edge_name(rising);
        let key = (stage.cell.clone(), stage.label.clone(), edge.to_string());
        let row = listed.iter().find(|l| l.cell == stage.cell && l.label == stage.label && l.edge == edge && l.corner == corner);
        let predicted = match (effort.get(&key), row) {
            (_, Some(row)) => Predicted::HeldBack(row.key()),
            (Some(fit), None) => {
                let h = electrical_effort(kit, case, stage, tables)?;
                Predicted::Delay { h, delay: fit.tau * (fit.g * h + fit.p) }
            }
            (None, None) => bail!("the effort table of {corner} has no {} {} {edge}, which no helva-effort row lists", stage.cell, stage.label),
        };
        result.push(predicted);
    }
    Ok(result)
}

/// The effort model's arrival, the sum of its stage delays, or the first row that holds it back.
pub fn arrival(stages: &[Predicted]) -> std::result::Result<f64, String> {
    let mut total = 0.0;
    for stage in stages {
        match stage {
            Predicted::Delay { delay, .. } => total += delay,
            Predicted::HeldBack(row) => return Err(row.clone()),
        }
    }
    Ok(total)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::nldm::tables::PinCapacitance;
    use crate::paths::case::{Instance, Pin};

    fn kit() -> Kit {
        Kit::load(Path::new(env!("CARGO_MANIFEST_DIR")), "sky130hd").unwrap()
    }

    const HEADER: &str = "corner,cell,arc,pin,when,sense,edge,g,p,slope_ps,intercept_ps,tau_ps,p_inv\n";

    // Two inverters, p1 driving p2 and a side nand3_1 through 2 fF of wire, p2 driving the port
    fn two_inverters() -> (Case, BTreeMap<String, CellTables>) {
        let inverter = |name: &str, input: &str, output: &str| Instance { name: name.into(), cell: "inv_2".into(), pins: [("A".to_string(), Pin::Net(input.into())), ("Y".to_string(), Pin::Net(output.into()))].into() };
        let side = Instance { name: "s1".into(), cell: "nand3_1".into(), pins: [("A".to_string(), Pin::Tied(1)), ("B".to_string(), Pin::Net("n1".into())), ("C".to_string(), Pin::Tied(0)), ("Y".to_string(), Pin::Net("y_s1".into()))].into() };
        let wires = [("in", 1.0), ("n1", 2.0), ("out", 3.0), ("y_s1", 1.0)].map(|(n, c)| (n.to_string(), c * 1e-15)).into();
        let case = Case { name: "t".into(), seed: 1, instances: vec![inverter("p1", "in", "n1"), inverter("p2", "n1", "out"), side], wires, input_transition: 50e-12, output_load: 5e-15 };
        let pin = |pin: &str, mean: f64| PinCapacitance { pin: pin.into(), rise: mean * 0.9, fall: mean * 1.1, mean };
        let tables = [("inv_2", vec![pin("A", 0.004)]), ("nand3_1", vec![pin("A", 0.0024), pin("B", 0.0025), pin("C", 0.0026)])].map(|(cell, capacitance)| (cell.to_string(), CellTables { groups: vec![], capacitance })).into();
        (case, tables)
    }

    #[test]
    fn delays_against_a_hand_calculation() {
        let kit = kit();
        let (case, tables) = two_inverters();
        let stages = case.stages(&kit).unwrap();
        let table = parse_table(&Table::parse(&format!("{HEADER}tt,inv_2,A,A,,negative_unate,rise,1.0,2.0,,,20.0,2.0\ntt,inv_2,A,A,,negative_unate,fall,1.0,1.5,,,10.0,1.5\n"), "t.csv").unwrap(), "tt").unwrap();

        // Rising input: p1 falls into (2 + 4 + 2.5) fF over 4 fF, p2 rises into (3 + 5) fF over 4 fF
        let rising = predict(&kit, &case, &stages, &tables, &table, &[], "tt", true).unwrap();
        let hand = [10e-12 * (1.0 * 8.5 / 4.0 + 1.5), 20e-12 * (1.0 * 8.0 / 4.0 + 2.0)];
        println!("rising input: {rising:?} against {hand:?}");
        for (got, want) in rising.iter().zip(hand) {
            let Predicted::Delay { delay, .. } = got else { panic!("{got:?}") };
            assert!((delay - want).abs() < 1e-18, "{delay} {want}");
        }
        assert!((arrival(&rising).unwrap() - hand.iter().sum::<f64>()).abs() < 1e-18);

        // The falling input takes the other edge at each stage
        let falling = predict(&kit, &case, &stages, &tables, &table, &[], "tt", false).unwrap();
        let Predicted::Delay { delay, .. } = falling[0] else { panic!() };
        assert!((delay - 20e-12 * (8.5 / 4.0 + 2.0)).abs() < 1e-18);
    }

    #[test]
    fn listed_edges_hold_back_and_missing_ones_fail() {
        let kit = kit();
        let (case, tables) = two_inverters();
        let stages = case.stages(&kit).unwrap();
        let only_rise = parse_table(&Table::parse(&format!("{HEADER}ff,inv_2,A,A,,negative_unate,rise,1.0,2.0,,,20.0,2.0\n"), "t.csv").unwrap(), "ff").unwrap();
        let err = predict(&kit, &case, &stages, &tables, &only_rise, &[], "ff", true).unwrap_err().to_string();
        assert!(err.contains("no inv_2 A fall"), "{err}");
        let listed = crate::effort::listed_misses("helva-effort:inv_2/A/fall/ff  ratio 1.2; falls away\n").unwrap();
        let held = predict(&kit, &case, &stages, &tables, &only_rise, &listed, "ff", true).unwrap();
        println!("{held:?}");
        assert_eq!(arrival(&held).unwrap_err(), "helva-effort:inv_2/A/fall/ff");

        // A row of another corner does not hold the edge back
        let elsewhere = crate::effort::listed_misses("helva-effort:inv_2/A/fall/ss  ratio 1.2;\n").unwrap();
        assert!(predict(&kit, &case, &stages, &tables, &only_rise, &elsewhere, "ff", true).is_err());
    }

    #[test]
    fn a_garbled_effort_table_fails() {
        let good = "tt,inv_2,A,A,,negative_unate,rise,1.0,2.0,,,20.0,2.0\n";
        for bad in [
            "ss,inv_2,A,A,,negative_unate,rise,1.0,2.0,,,20.0,2.0\n".to_string(),
            "tt,inv_2,A,A,,negative_unate,up,1.0,2.0,,,20.0,2.0\n".to_string(),
            "tt,inv_2,A,A,,negative_unate,rise,,2.0,,,20.0,2.0\n".to_string(),
            "tt,inv_2,A,A,,negative_unate,rise,1.0,2.0,,,-20.0,2.0\n".to_string(),
            format!("{good}{good}"),
        ] {
            let result = Table::parse(&format!("{HEADER}{bad}"), "t.csv").and_then(|t| parse_table(&t, "tt"));
            println!("{}", result.as_ref().map(|_| "read".to_string()).unwrap_or_else(|e| e.to_string()));
            assert!(result.is_err(), "{bad}");
        }
    }
}
