* fast_hot
.temp 27
