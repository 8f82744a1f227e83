* slow_cold ksel=0.0 wake_advance=2.3125
.temp 27
