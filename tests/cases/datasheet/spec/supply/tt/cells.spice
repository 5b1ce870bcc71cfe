* The cells of bench supply
* gainstage, extracted by Magic
.subckt gainstage CB OUT
.ends
* bias
.subckt bias IBIAS
.ends
