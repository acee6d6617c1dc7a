PERIOD = 10e-9
EDGE = 100e-12
FIRST_EDGE = 10e-9

# pin timing at the macro's CLK pin
SETUP = 1.5e-9
HOLD = 0.2e-9

# rd, wr and the row address leave the controller's flops this long after its clock edge
CONTROL_LAUNCH = 0.4e-9
