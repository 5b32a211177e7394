* kickback_codes on the comparator: the bench body is tb/kickback_codes.inc; signoff supplies the parameters
XDUT vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator
.include ../kickback_codes.inc
