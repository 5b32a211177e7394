//! Trim DAC sizing from charge (architecture section 5).
//!
//! A unit's step is the charge that it draws from its branch during integration over the charge that the input
//! pair's differential current delivers to the branches, per millivolt of input, in the same window. Both come from
//! a simulation of the comparator at each corner (`char/trim_charge.sh`), with the extracted wiring of the branch
//! nodes and tails when it is known: the units' current grows as the tails fall, so the window's length sets the
//! step. The range is 31 steps; the residual after calibration is half a step plus the worst step error plus the
//! offset loop's bracket.

/// What one corner gives the sizing.
#[derive(Debug, Clone, PartialEq)]
pub struct TrimCorner {
    pub name: String,
    /// Charge that one unit finger draws from its branch during integration, in fC.
    pub unit_charge_fc: f64,
    /// Charge that the input pair's differential current delivers in the same window, in fC per mV of input.
    pub pair_charge_fc_per_mv: f64,
}

/// The figures that the DAC must reach, in mV.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TrimTargets {
    /// Smallest range at the weakest corner: the limit plus the design margin.
    pub range_mv: f64,
    /// Largest residual at the typical corner: the limit less the design margin.
    pub residual_mv: f64,
    /// Worst error of one step against the mean step.
    pub step_error_mv: f64,
    /// Bracket of the offset loop's figure.
    pub bracket_mv: f64,
}

/// The limits of the specification (40 mV range, 2 mV residual) with the default 20 % margin.
pub const TRIM_TARGETS: TrimTargets = TrimTargets { range_mv: 48.0, residual_mv: 1.6, step_error_mv: 0.3, bracket_mv: 0.25 };

/// The least unit that reaches the targets, and what it gives at each corner.
#[derive(Debug, Clone, PartialEq)]
pub struct TrimSizing {
    /// Fingers in the least significant unit; unit k holds 2^k times as many.
    pub fingers: u32,
    /// Each corner's step, in mV, in the order given.
    pub step_mv: Vec<(String, f64)>,
    /// The smallest range over the corners, and its corner.
    pub range_mv: f64,
    pub weakest: String,
    /// Residual at the typical corner.
    pub residual_mv: f64,
}

/// The most fingers a least significant unit may hold: 16 of them make the largest unit 256 fingers.
pub const MAX_FINGERS: u32 = 16;

/// Sizes the least significant unit from each corner's charges: the fewest fingers whose range at the weakest
/// corner reaches `targets.range_mv` and whose residual at `typical` stays within `targets.residual_mv`.
pub fn size_trim(corners: &[TrimCorner], typical: &str, targets: &TrimTargets) -> Result<TrimSizing, String> {
    if corners.is_empty() {
        return Err("trim sizing: no corner given".into());
    }
    for c in corners {
        let good = |v: f64| v.is_finite() && v > 0.0;
        if !good(c.unit_charge_fc) || !good(c.pair_charge_fc_per_mv) {
            return Err(format!(
                "trim sizing: corner {}: charges must be positive, got {} fC and {} fC/mV",
                c.name, c.unit_charge_fc, c.pair_charge_fc_per_mv
            ));
        }
    }
    let tt = corners
        .iter()
        .find(|c| c.name == typical)
        .ok_or_else(|| format!("trim sizing: the typical corner {typical} is not among the corners"))?;

    let mut last = String::new();
    for fingers in 1..=MAX_FINGERS {
        let unit = format!("{fingers} finger{}", if fingers == 1 { "" } else { "s" });
        let step = |c: &TrimCorner| fingers as f64 * c.unit_charge_fc / c.pair_charge_fc_per_mv;
        let (weakest, range_mv) = corners
            .iter()
            .map(|c| (c.name.clone(), 31.0 * step(c)))
            .fold((String::new(), f64::INFINITY), |worst, this| if this.1 < worst.1 { this } else { worst });
        let residual_mv = step(tt) / 2.0 + targets.step_error_mv + targets.bracket_mv;
        if residual_mv > targets.residual_mv {
            return Err(format!(
                "trim sizing: no unit reaches both targets: {last}{unit}: {residual_mv:.2} mV of residual at {typical}, \
                 over {:.2} mV",
                targets.residual_mv
            ));
        }
        if range_mv >= targets.range_mv {
            return Ok(TrimSizing {
                fingers,
                step_mv: corners.iter().map(|c| (c.name.clone(), step(c))).collect(),
                range_mv,
                weakest,
                residual_mv,
            });
        }
        last = format!("{unit}: {range_mv:.2} mV of range at {weakest}, under {:.2} mV; ", targets.range_mv);
    }
    Err(format!("trim sizing: {last}{MAX_FINGERS} fingers are the most that a unit may hold"))
}
