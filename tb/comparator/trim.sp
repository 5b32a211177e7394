* trim on the comparator: the bench body is tb/trim.inc; signoff supplies the parameters
XDUT vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator
* trim_step, where the single-bit codes' searches start: the committed trim curve's mean move a code.
.include trim_curve.inc
.include ../trim.inc
