* decision on the comparator: the bench body is tb/decision.inc; signoff supplies the parameters
* The pin is driven as on a chip: the bench's ideal clock feeds two of the kit's sg13g2_inv_4, which signoff
* extracts from the kit's layout, on a supply of their own.
XDUT vdd 0 clk_pin inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator
Vclockdrive vdd_clock 0 {vdd}
Xclockdrive1 clk_mid clk vdd_clock 0 sg13g2_inv_4
Xclockdrive2 clk_pin clk_mid vdd_clock 0 sg13g2_inv_4
.control
set clock_pin = clk_pin
.endc
.include ../decision.inc
