* The cells of bench offset
* gainstage, extracted by Magic
.subckt gainstage CB OUT
.ends
* bias
.subckt bias IBIAS
.ends
