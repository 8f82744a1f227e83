* slow_cold ksel=1.0 wake_advance=2.1875
.temp 27
