* slow_cold ksel=1.0 wake_advance=2.9375
.temp 27
