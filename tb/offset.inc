* offset: bench body for a latched comparator (ports vdd vss clk inp inn refp refn outp outn trim_neg trim4..trim0).
* Needs the parameters vdd, fclk, cload and vcm. Reference difference 0.
* The integrator loop (tb/continuous.inc) at trim code 0, started at 0: 13 cycles in one continuous transient. Its
* figure is the input difference held during its last evaluation, the input-referred offset.
* Prints vos_mv and cycles. A loop that did not converge prints no vos_mv.
.control
setplot const
* A step of at most a 100th of the period: the trip point moved by 0.01 mV against an 800th (first layout, tt).
let t_max = cont_per / 100
compose item_kind values 2 (-1)
compose item_cond values 0 0
compose item_centre values 0 0
compose item_base values (-1) (-1)
compose item_base2 values (-1) (-1)
compose item_half values 0 0
compose item_trials values 0 0
compose item_dref values 0 0
compose item_code values 0 0
.endc
.include continuous.inc
.control
if ok gt 0
  let vos_mv = 1000 * item_trip[0]
  print vos_mv
end
.endc
