//! Sizing: from the specification and characterised figures to device sizes (architecture section 5).

pub mod trim;
