* energy_breakdown: the energy bench with the node swings and the charge after each decision, for the hand check
* Run by char/energy_breakdown.py, which writes the corner, the parameters and the comparator's instance above
* this body. The bench's own plan runs unchanged; this deck reads its 8 decisions at code 0 (items 2 to 9).
* For each decision it prints the swing of each named node from the clock's rising edge to the falling edge of ck
* (what the reset draws back from vdd), how far it rose again from its lowest point in that time (what the latch's
* PMOS give back to the latch node that stays high), the charge drawn from vdd between the deciding output's 90 % point and
* the start of the clock's falling edge (the charge after the decision), and the cycle's energy as the bench counts
* it. The window ends as clk starts to fall, since clkb is charged from vdd before ck falls, and clkb is counted
* with the clock buffer; the tails' current in the 60 ps or so until ck falls is left out.
.control
save v(xdut.ck) v(xdut.clkb) v(xdut.x1) v(xdut.x2) v(xdut.b1) v(xdut.b2) v(xdut.tail_in) v(xdut.tail_ref)
save v(xdut.dac_foot) v(xdut.dac1) v(xdut.dac2)
.endc
.include energy.inc
.control
if ok eq 0
  echo "energy_breakdown: the bench gave no figure"
  quit 1
end
let vdd_now = cont_vdd
let vhalf = cont_vdd / 2
let v90 = 0.9 * cont_vdd
let k = 2
let t_rise = 0
let t_fall = 0
let t_ck = 0
let t_out = 0
let t_from = 0
let t_next = 0
let t_end = 0
let v_start = 0
let v_end = 0
let v_low = 0
while k le 9
  let t_rise = (item_cycle[k] + 0.5) * cont_per
  let t_fall = (item_cycle[k] + 1) * cont_per
  let t_from = t_rise - 10e-12
  meas tran t_ck when v(xdut.ck)=$&vhalf fall=1 from=$&t_fall > /dev/null
  if item_dec[k] gt 0
    meas tran t_out when v(outp)=$&v90 rise=1 from=$&t_rise to=$&t_ck > /dev/null
  else
    meas tran t_out when v(outn)=$&v90 rise=1 from=$&t_rise to=$&t_ck > /dev/null
  end
  let t_end = t_fall - 10e-12
  meas tran q_post integ i(vdd) from=$&t_out to=$&t_end > /dev/null
  let t_next = t_rise + cont_per
  meas tran q_cycle integ i(vdd) from=$&t_rise to=$&t_next > /dev/null
  meas tran q_clk integ iclk_pos from=$&t_rise to=$&t_next > /dev/null
  let dec_now = item_dec[k]
  let tdec_ps = 1e12 * (t_out - t_rise)
  let q_post_fc = -1e15 * q_post
  let e_cycle_fj = 1e15 * vdd_now * (-q_cycle + q_clk)
  echo "cycle $&k decision $&dec_now t90_ps $&tdec_ps q_post_fc $&q_post_fc e_fj $&e_cycle_fj"
  foreach node x1 x2 b1 b2 tail_in tail_ref dac_foot dac1 dac2
    meas tran v_start find v(xdut.$node) at=$&t_from > /dev/null
    meas tran v_end find v(xdut.$node) at=$&t_ck > /dev/null
    meas tran v_low min v(xdut.$node) from=$&t_rise to=$&t_ck > /dev/null
    let swing = v_start - v_end
    let dip = v_end - v_low
    echo "swing $&k $node $&swing"
    echo "dip $&k $node $&dip"
  end
  let k = k + 1
end
.endc
