* slow_cold clocks=0.0
.temp 27
