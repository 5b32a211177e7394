* latch_nodes: bench body for the comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload and vcm. Trim code 0; reference difference 0. A study, judged by no row.
* Eight cycles at -32, +32, -32 ... mV in one continuous transient. At the clock's rising 50 % point of each cycle
* after the second it reads v(x1) - v(x2) and v(b1) - v(b2) on the block's own nets, so a reset that leaves the last
* decision on the latch or branch nodes shows as a difference that changes sign with it.
* Prints x_after_outp_mv and x_after_outn_mv (the latch-node difference at the evaluation that follows an outp and
* an outn decision, the last of each), b_after_outp_mv, b_after_outn_mv and cycles.
.control
setplot const
let t_max = cont_per / 100
let cycle_budget = 8
compose item_kind values 1 1 1 1 1 1 1 1 (-1)
compose item_cond values 0 0 0 0 0 0 0 0 0
compose item_centre values (-32e-3) 32e-3 (-32e-3) 32e-3 (-32e-3) 32e-3 (-32e-3) 32e-3 0
compose item_base values (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1)
compose item_base2 values (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1)
compose item_half values 0 0 0 0 0 0 0 0 0
compose item_trials values 0 0 0 0 0 0 0 0 0
compose item_dref values 0 0 0 0 0 0 0 0 0
compose item_code values 0 0 0 0 0 0 0 0 0
compose item_widen values 0 0 0 0 0 0 0 0 0
save v(xdut.x1) v(xdut.x2) v(xdut.b1) v(xdut.b2)
.endc
.include continuous.inc
.control
let t_edge = 0
let j = 2
if ok gt 0
  while j lt 8
    if item_dec[j - 1] ne -item_dec[j - 2] or item_dec[j - 1] eq 0
      echo "latch_nodes: the cycles did not alternate their decisions; no figure"
      let ok = 0
      break
    end
    let t_edge = (j + 0.5) * cont_per
    meas tran x_one find v(xdut.x1) at=$&t_edge > /dev/null
    meas tran x_two find v(xdut.x2) at=$&t_edge > /dev/null
    meas tran b_one find v(xdut.b1) at=$&t_edge > /dev/null
    meas tran b_two find v(xdut.b2) at=$&t_edge > /dev/null
    if item_dec[j - 1] gt 0
      let x_after_outp_mv = 1000 * (x_one - x_two)
      let b_after_outp_mv = 1000 * (b_one - b_two)
    else
      let x_after_outn_mv = 1000 * (x_one - x_two)
      let b_after_outn_mv = 1000 * (b_one - b_two)
    end
    let j = j + 1
  end
end
if ok gt 0
  print x_after_outp_mv
  print x_after_outn_mv
  print b_after_outp_mv
  print b_after_outn_mv
end
.endc
