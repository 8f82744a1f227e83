* fast_hot clocks=0.0
.temp 27
