* sar_channel: one channel's DAC and comparator

.subckt sar_channel top_p top_n
+ set6 set5 set4 set3 set2 set1 set0 clr6 clr5 clr4 clr3 clr2 clr1 clr0
+ rst start stop outp outn trim4 trim3 trim2 trim1 trim0 tm
+ vrefp vrefn vcm vdd vss
xdac top_p top_n set6 set5 set4 set3 set2 set1 set0 clr6 clr5 clr4 clr3 clr2 clr1 clr0
+ rst vrefp vrefn vcm vdd vss cdac
xcomparator top_p top_n start stop outp outn trim4 trim3 trim2 trim1 trim0 tm vdd vss comparator

* comparator outputs' wires to the logic, estimated until the slice is drawn
xwire_outp outp vss cparasitic c=5f
xwire_outn outn vss cparasitic c=5f
.ends sar_channel
