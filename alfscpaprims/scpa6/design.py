"""The SCPA6 design point, in one table."""

BITS = 6
CODED_UNITS = 2 ** BITS - 1          # per half
COLUMNS = 16
ROWS = 8

F0_HZ = 2.4e9
VDD = 1.2
LOAD_OHM = 4.0
LOADED_Q = 3.0
INDUCTOR_Q = 10.0

# cap_cmim unit, um
UNIT_W = 5.35
UNIT_L = 5.35

# unit cell pitch, um
PITCH_X = 7.6
PITCH_Y = 8.6

# switch slice: W is the total width of one device over its fingers, um
SLICE_L = 0.13
INV_N_W = 5.0
INV_N_FINGERS = 2
INV_P_W = 12.0
INV_P_FINGERS = 4
NAND_N_W = 5.0                       # each of the two series devices
NAND_N_FINGERS = 2
NAND_P_W = 6.0                       # each of the two parallel devices
NAND_P_FINGERS = 2
