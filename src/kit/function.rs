// Liberty `function` strings from truth tables

use anyhow::{Result, bail};

/// Most inputs that a truth table may have.
pub const MOST_INPUTS: usize = 8;

/// A product term: for each input, Some(level) where it appears and None where it does not.
pub type Term = Vec<Option<bool>>;

/// The least sum of products that the prime implicants of a truth table give, found by
/// Quine-McCluskey: essential primes first, then the prime that covers the most minterms still
/// uncovered (ties to the one with fewer literals, then the first in order). `ones[m]` is the output
/// for the input vector whose bit `k` (counted from the last input) is input `k`'s level, so input 0
/// is the most significant bit.
pub fn minimal_terms(inputs: usize, ones: &[bool]) -> Result<Vec<Term>> {
    if inputs == 0 || inputs > MOST_INPUTS {
        bail!("a truth table of {inputs} inputs can't be written; 1 to {MOST_INPUTS} are");
    }
    if ones.len() != 1 << inputs {
        bail!("a truth table of {inputs} inputs has {} rows, not {}", ones.len(), 1 << inputs);
    }
    let minterms: Vec<u32> = (0..ones.len() as u32).filter(|&m| ones[m as usize]).collect();
    if minterms.is_empty() || minterms.len() == ones.len() {
        return Ok(Vec::new());
    }

    // Prime implicants as (value, don't-care mask)
    let mut current: Vec<(u32, u32)> = minterms.iter().map(|&m| (m, 0)).collect();
    let mut primes: Vec<(u32, u32)> = Vec::new();
    while !current.is_empty() {
        let mut merged = vec![false; current.len()];
        let mut next: Vec<(u32, u32)> = Vec::new();
        for i in 0..current.len() {
            for j in i + 1..current.len() {
                let ((a, mask_a), (b, mask_b)) = (current[i], current[j]);
                let differ = a ^ b;
                if mask_a == mask_b && differ.count_ones() == 1 {
                    merged[i] = true;
                    merged[j] = true;
                    let term = (a & !differ, mask_a | differ);
                    if !next.contains(&term) {
                        next.push(term);
                    }
                }
            }
        }
        primes.extend(current.iter().zip(&merged).filter(|(_, m)| !**m).map(|(t, _)| *t).filter(|t| !primes.contains(t)).collect::<Vec<_>>());
        current = next;
    }
    primes.sort_by_key(|&(value, mask)| (mask.count_zeros(), order_key(inputs, value, mask)));
    let covers = |(value, mask): (u32, u32), m: u32| m & !mask == value;

    // Essential primes, then the greatest cover
    let mut chosen: Vec<(u32, u32)> = Vec::new();
    let mut uncovered: Vec<u32> = minterms.clone();
    for &m in &minterms {
        let covering: Vec<&(u32, u32)> = primes.iter().filter(|&&p| covers(p, m)).collect();
        if covering.len() == 1 && !chosen.contains(covering[0]) {
            chosen.push(*covering[0]);
        }
    }
    uncovered.retain(|&m| !chosen.iter().any(|&p| covers(p, m)));
    while !uncovered.is_empty() {
        let best = primes
            .iter()
            .filter(|p| !chosen.contains(p))
            .max_by_key(|&&p| (uncovered.iter().filter(|&&m| covers(p, m)).count(), std::cmp::Reverse(p.1.count_zeros())))
            .copied()
            .expect("the primes cover every minterm");
        chosen.push(best);
        uncovered.retain(|&m| !covers(best, m));
    }
    chosen.sort_by_key(|&(value, mask)| order_key(inputs, value, mask));
    Ok(chosen
        .into_iter()
        .map(|(value, mask)| {
            (0..inputs)
                .map(|k| {
                    let bit = 1 << (inputs - 1 - k);
                    if mask & bit != 0 { None } else { Some(value & bit != 0) }
                })
                .collect()
        })
        .collect())
}

// Terms in input order, a complemented literal before a plain one, and an absent input last
fn order_key(inputs: usize, value: u32, mask: u32) -> Vec<u8> {
    (0..inputs)
        .map(|k| {
            let bit = 1 << (inputs - 1 - k);
            if mask & bit != 0 {
                2
            } else {
                u8::from(value & bit != 0)
            }
        })
        .collect()
}

/// A Liberty function string, such as `(!A&!B) | (A&B)`; `0` or `1` for a constant.
pub fn function(names: &[String], ones: &[bool]) -> Result<String> {
    let terms = minimal_terms(names.len(), ones)?;
    if terms.is_empty() {
        return Ok(if ones[0] { "1" } else { "0" }.to_string());
    }
    Ok(terms
        .iter()
        .map(|term| {
            let literals: Vec<String> = names.iter().zip(term).filter_map(|(name, level)| level.map(|l| if l { name.clone() } else { format!("!{name}") })).collect();
            format!("({})", literals.join("&"))
        })
        .collect::<Vec<_>>()
        .join(" | "))
}

/// The value of a sum of products for one input vector, in the order of `minimal_terms`.
pub fn evaluate(terms: &[Term], levels: &[bool]) -> bool {
    terms.iter().any(|term| term.iter().zip(levels).all(|(want, level)| want.is_none_or(|w| w == *level)))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn table(inputs: usize, f: impl Fn(&[bool]) -> bool) -> Vec<bool> {
        (0..1u32 << inputs).map(|m| f(&levels(inputs, m))).collect()
    }

    fn levels(inputs: usize, m: u32) -> Vec<bool> {
        (0..inputs).map(|k| m & (1 << (inputs - 1 - k)) != 0).collect()
    }

    #[test]
    fn functions_of_the_kit_cells_read_as_the_kit_writes_them() {
        assert_eq!(function(&names(&["A"]), &table(1, |v| !v[0])).unwrap(), "(!A)");
        assert_eq!(function(&names(&["A", "B", "C"]), &table(3, |v| !(v[0] && v[1] && v[2]))).unwrap(), "(!A) | (!B) | (!C)");
        assert_eq!(function(&names(&["A", "B"]), &table(2, |v| !(v[0] || v[1]))).unwrap(), "(!A&!B)");
        assert_eq!(function(&names(&["A", "B"]), &table(2, |v| v[0] == v[1])).unwrap(), "(!A&!B) | (A&B)");
        assert_eq!(function(&names(&["A1", "A2", "B1"]), &table(3, |v| !((v[0] && v[1]) || v[2]))).unwrap(), "(!A1&!B1) | (!A2&!B1)");
    }

    #[test]
    fn every_function_of_three_inputs_is_written_exactly() {
        for code in 0..256u32 {
            let ones: Vec<bool> = (0..8).map(|m| code & (1 << m) != 0).collect();
            let terms = minimal_terms(3, &ones).unwrap();
            for m in 0..8 {
                let expected = ones[m as usize];
                let got = if terms.is_empty() { ones[0] } else { evaluate(&terms, &levels(3, m)) };
                assert_eq!(got, expected, "code {code} minterm {m}");
            }
        }
    }

    #[test]
    fn a_mux_needs_three_terms_at_most() {
        // Inverting 2:1 multiplexer, inputs A0 A1 S
        let ones = table(3, |v| !(if v[2] { v[1] } else { v[0] }));
        let terms = minimal_terms(3, &ones).unwrap();
        assert!(terms.len() <= 3, "{terms:?}");
        assert_eq!(function(&names(&["A0", "A1", "S"]), &ones).unwrap(), "(!A0&!S) | (!A1&S)");
    }

    #[test]
    fn constants_and_bad_tables() {
        assert_eq!(function(&names(&["A"]), &[true, true]).unwrap(), "1");
        assert_eq!(function(&names(&["A"]), &[false, false]).unwrap(), "0");
        assert!(minimal_terms(2, &[true, false]).is_err());
        assert!(minimal_terms(0, &[true]).is_err());
        assert!(minimal_terms(9, &vec![false; 512]).is_err());
    }
}
