// Liberty files

pub mod header;
pub mod index;

pub use header::{Thresholds, parse_thresholds, read_thresholds};
pub use index::{GroupIndex, parse_index, read_index};
