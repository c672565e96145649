"""The SCPA6 design point, in one table."""

BITS = 6
CODED_UNITS = 2 ** BITS - 1          # per half
COLUMNS = 16
ROWS = 8

F0_HZ = 2.4e9
VDD = 1.2
LOAD_OHM = 10.0
LOADED_Q = 3.0
INDUCTOR_Q = 10.0

# cap_cmim unit, um
UNIT_W = 3.37
UNIT_L = 3.37

# unit cell pitch, um
PITCH_X = 6.0
PITCH_Y = 6.6
