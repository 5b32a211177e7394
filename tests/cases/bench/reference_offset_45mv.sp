* reference bench on the behavioural comparator: offset 45 mV, outside the window at dref 0
.control
set num_threads=1
set rndseed=1
.endc
.include behavioural_comparator.sp
.param vdd=1.2 fclk=5e8 cload=1e-14 vcm=0.6
.param vos=45m tdelay=300p
XDUT vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator
.include ../../../tb/reference.inc
.end
