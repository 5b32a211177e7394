//! Layout generators for SG13G2: rules, MOS strips, tie rings, routing and the placement of each cell.

pub mod comparator;
pub mod floorplan;
pub mod geom;
pub mod mos;
pub mod pair;
pub mod ring;
pub mod route;
pub mod router;
pub mod row;
pub mod tech;
