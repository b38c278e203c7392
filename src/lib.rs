// HELVA library

pub mod acm;
pub mod engine;
pub mod kit;
pub mod threshold;
