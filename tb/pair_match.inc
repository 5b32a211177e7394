* pair_match: bench body for a matched NMOS pair (ports da db ga gb s vss).
* Each device carries 20 uA into its drain; a high-gain loop sets each gate so that its drain sits at 0.6 V.
* The loop's output is bounded to 0 .. 1.2 V (tanh), so the operating point has one solution.
* Prints dvgs_mv, the gate-voltage difference v(ga) - v(gb) in mV, and dvgs_abs_mv, its magnitude.
* A run whose loop did not settle (a drain more than 1 mV from 0.6 V) prints no figure.
.param id_bias=20u vdrain=0.6 loop_gain=1e4

Vsrc s 0 0
Vref dref 0 {vdrain}
Ia 0 da {id_bias}
Ib 0 db {id_bias}
Bga ga 0 V = 0.6 + 0.6 * tanh(loop_gain * (v(da) - v(dref)) / 0.6)
Bgb gb 0 V = 0.6 + 0.6 * tanh(loop_gain * (v(db) - v(dref)) / 0.6)
.nodeset v(ga)=0.6 v(gb)=0.6 v(da)=0.6 v(db)=0.6

.control
op
let settle_a_mv = 1000 * abs(v(da) - v(dref))
let settle_b_mv = 1000 * abs(v(db) - v(dref))
if settle_a_mv < 1 and settle_b_mv < 1
  let dvgs_mv = 1000 * (v(ga) - v(gb))
  let dvgs_abs_mv = abs(dvgs_mv)
  print dvgs_mv
  print dvgs_abs_mv
else
  echo "pair_match: the loop did not settle; no figure"
end
.endc
