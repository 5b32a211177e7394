* trim on the comparator: the bench body is tb/trim.inc; signoff supplies the parameters but the one below
* The predicted move of one code, where the single-bit codes' searches start: the mean step of the drawn DAC's
* first extracted trim curve at tt (doc/studies/trim_dac.md, ext4). It is fixed here, not read from the committed
* curve, so that a new curve does not move the bench's trials.
.param trim_step=1.936595m
XDUT vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator
.include ../trim.inc
