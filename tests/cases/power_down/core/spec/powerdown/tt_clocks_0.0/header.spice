* tt clocks=0.0
.temp 27
