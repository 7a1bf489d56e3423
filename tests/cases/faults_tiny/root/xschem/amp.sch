amp gain=60
