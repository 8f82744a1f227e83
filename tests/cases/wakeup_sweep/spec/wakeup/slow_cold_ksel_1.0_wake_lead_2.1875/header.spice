* slow_cold ksel=1.0 wake_lead=2.1875
.temp 27
