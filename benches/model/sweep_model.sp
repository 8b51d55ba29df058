* metsdd ENC against peaking time: the model alone, 1 fC from an ideal current pulse at 4 us
