// HELVA library

pub mod acm;
pub mod engine;
pub mod extract;
pub mod kit;
pub mod threshold;
pub mod verilog;
