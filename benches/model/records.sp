* metsdd model records: the model alone, driven by ideal triangular current pulses
