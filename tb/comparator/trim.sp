* trim on the comparator: the bench body is tb/trim.inc; signoff supplies the parameters but the one below
* The predicted move of one code, where the single-bit codes' searches start: the DAC's design target of 50 mV at
* full scale, as the calibration's straight curve.
.param trim_step={50m / 31}
XDUT vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator
.include ../trim.inc
