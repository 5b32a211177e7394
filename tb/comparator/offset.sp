* offset on the comparator: the bench body is tb/offset.inc; signoff supplies the parameters
XDUT vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator
* The calibration's trim curve (char/trim_curve.py).
.include trim_curve.inc
.include ../offset.inc
