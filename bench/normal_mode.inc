* normal mode, OUT on the bus
vtm0 tm0 0 0
vtm1 tm1 0 0
