* offset on the comparator: the bench body is tb/offset.inc; signoff supplies the parameters but the one below
* The predicted move from code 0 to full scale, for the loop at full scale: the trim DAC's design target until the
* trim bench measures the drawn DAC at tt.
.param offset_fs_move=50m
XDUT vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator
.include ../offset.inc
