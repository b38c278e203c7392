// Threshold probe

pub mod figures;
pub mod levels;
pub mod measures;
pub mod probe;
