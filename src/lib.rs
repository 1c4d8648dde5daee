//! dubiq library

pub mod design;
pub mod finger;
pub mod netlist;
pub mod rules;
pub mod states;
pub mod tile;
