//! Renvik: sizes, lays out and writes the views of reference-pair dynamic latched comparators
//! with offset trim on IHP SG13G2 at 1.2 V.

pub mod comparator;
pub mod device;
pub mod layout;
pub mod pending;
pub mod sizing;
pub mod spec;
pub mod wiring;
pub mod write;
