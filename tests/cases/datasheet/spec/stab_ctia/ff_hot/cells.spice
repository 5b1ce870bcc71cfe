* The cells of bench stab_ctia
* ctia
.subckt ctia BUS VOUT
.ends
