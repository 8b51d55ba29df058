* metsdd model records: the model alone, driven by ideal triangular current pulses
* The count-rate runs stopped on 'timestep too small' at the input at slow_cold with the default method.
.option method=gear
