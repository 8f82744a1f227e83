* fast_hot clocks=1.0
.temp 27
