// Liberty files

pub mod flow;
pub mod map;
pub mod read;
pub mod sta;
pub mod write;
