* slow_cold
.temp 27
