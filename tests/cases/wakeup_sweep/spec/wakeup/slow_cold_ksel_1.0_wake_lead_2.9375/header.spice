* slow_cold ksel=1.0 wake_lead=2.9375
.temp 27
