* dac
.end
