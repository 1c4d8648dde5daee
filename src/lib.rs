//! dubiq library

pub mod currents;
pub mod design;
pub mod finger;
pub mod netlist;
pub mod report;
pub mod size;
pub mod rules;
pub mod states;
pub mod tile;
