* The cells of bench chain
* gainstage, extracted by Magic
.subckt gainstage CB OUT
.ends
* bias
.subckt bias IBIAS
.ends
