* reference on the comparator: the bench body is tb/reference.inc; signoff supplies the parameters
XDUT vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator
* trim_step, where the full-scale codes' searches start: the committed trim curve's mean move a code.
.include trim_curve.inc
.include ../reference.inc
