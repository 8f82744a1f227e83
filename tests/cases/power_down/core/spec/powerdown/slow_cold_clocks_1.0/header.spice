* slow_cold clocks=1.0
.temp 27
