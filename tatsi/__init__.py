"""TATSI: production trim, measurements and the ngspice driver of the 30 uA stimulus driver."""
