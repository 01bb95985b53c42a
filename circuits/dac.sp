.subckt dac
.ends
