* The cells of bench cal
* gainstage, extracted by Magic
.subckt gainstage CB OUT
.ends
* bias
.subckt bias IBIAS
.ends
