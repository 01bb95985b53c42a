.subckt sro_pair
.ends
