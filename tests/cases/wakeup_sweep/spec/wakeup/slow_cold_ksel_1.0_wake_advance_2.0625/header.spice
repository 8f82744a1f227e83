* slow_cold ksel=1.0 wake_advance=2.0625
.temp 27
