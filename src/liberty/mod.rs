// Liberty files

pub mod flow;
pub mod function;
pub mod header;
pub mod index;
pub mod map;
pub mod sta;
pub mod write;

pub use header::{Thresholds, library_number, parse_thresholds, read_library_number, read_thresholds};
pub use index::{GroupIndex, parse_index, read_index};
