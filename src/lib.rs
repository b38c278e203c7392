// HELVA library

pub mod engine;
pub mod kit;
pub mod threshold;
