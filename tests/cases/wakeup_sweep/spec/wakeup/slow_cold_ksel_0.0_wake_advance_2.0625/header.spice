* slow_cold ksel=0.0 wake_advance=2.0625
.temp 27
