.subckt quantizer
.ends
