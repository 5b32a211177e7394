* kickback_hand: the kickback bench with the input pair's source and drain waveforms, for the hand check
* Run by char/energy_breakdown.py, which writes the corner, the parameters and the comparator's instance above
* this body. The bench's own plan runs unchanged; this deck finds the cycle and input of the largest excursion
* and writes that input, the input pair's common source, the drain of its device (b2 for inp, b1 for inn), ck and
* the other branch node over the whole run to kickback_wave.txt; the runner cuts out the cycle.
.control
save v(xdut.tail_in) v(xdut.b1) v(xdut.b2) v(xdut.ck)
.endc
.include kickback.inc
.control
if ok eq 0
  echo "kickback_hand: the bench gave no figure"
  quit 1
end
let best = 0
let best_k = 0
let best_inp = 0
let k = 2
let t_edge = 0
let t_end = 0
let before = 0
let high = 0
let low = 0
while k le 10
  if k ne 6
    let t_edge = (item_cycle[k] + 0.5) * cont_per - 10e-12
    let t_end = t_edge + cont_per
    meas tran before find v(inp) at=$&t_edge > /dev/null
    meas tran high max v(inp) from=$&t_edge to=$&t_end > /dev/null
    meas tran low min v(inp) from=$&t_edge to=$&t_end > /dev/null
    if high - before gt best or before - low gt best
      let best = max(high - before, before - low)
      let best_k = k
      let best_inp = 1
    end
    meas tran before find v(inn) at=$&t_edge > /dev/null
    meas tran high max v(inn) from=$&t_edge to=$&t_end > /dev/null
    meas tran low min v(inn) from=$&t_edge to=$&t_end > /dev/null
    if high - before gt best or before - low gt best
      let best = max(high - before, before - low)
      let best_k = k
      let best_inp = 0
    end
  end
  let k = k + 1
end
let best_mv = 1000 * best
let t_edge = (item_cycle[best_k] + 0.5) * cont_per - 10e-12
let t_end = t_edge + cont_per
echo "largest $&best_mv mV in item $&best_k on inp $&best_inp from $&t_edge"
if best_inp eq 1
  wrdata kickback_wave.txt v(inp) v(xdut.tail_in) v(xdut.b2) v(xdut.ck) v(xdut.b1)
else
  wrdata kickback_wave.txt v(inn) v(xdut.tail_in) v(xdut.b1) v(xdut.ck) v(xdut.b2)
end
.endc
