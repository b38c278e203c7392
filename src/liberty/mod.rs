// Liberty files

pub mod header;

pub use header::{Thresholds, parse_thresholds, read_thresholds};
