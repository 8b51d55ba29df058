* metsdd model records: the model alone, driven by ideal triangular current pulses
* The count-rate runs stopped on 'timestep too small' at the input at slow_cold, with the default
* method and with a 1 ps top on each pulse. They run with gear and pulses of no top.
.option method=gear
