* The cells of bench inl
* gainstage, extracted by Magic
.subckt gainstage CB OUT
.ends
* bias
.subckt bias IBIAS
.ends
