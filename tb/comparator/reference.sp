* reference on the comparator: the bench body is tb/reference.inc
* Defaults for a run by hand, equal to the comparator's conditions; signoff's .param lines follow the deck.
.param vdd=1.2 fclk=5e8 cload=1e-14 vcm=0.6
XDUT vdd 0 clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0 comparator
.include ../reference.inc
