//! Writers of the views, each from the one device description or the layout made from it.

pub mod gds;
pub mod lef;
pub mod spice;

/// A length in nm written in um, with no trailing zeros: 4000 gives "4", 130 gives "0.13".
pub fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}
