// HELVA library

pub mod acm;
pub mod effort;
pub mod engine;
pub mod extract;
pub mod kit;
pub mod liberty;
pub mod nldm;
pub mod paths;
pub mod pending;
pub mod table;
pub mod threshold;
