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
PITCH_X = 10.79
PITCH_Y = 11.6

# switch slice: W is the total width of one device over its fingers, um. The NAND drives a taper
# of three inverters (first, second and the output inverter INV), so OUT = LO AND EN.
SLICE_L = 0.13
FIRST_N_W = 5.0
FIRST_N_FINGERS = 2
FIRST_P_W = 12.0
FIRST_P_FINGERS = 2
SECOND_N_W = 10.0
SECOND_N_FINGERS = 4
SECOND_P_W = 24.0
SECOND_P_FINGERS = 4
INV_N_W = 20.0
INV_N_FINGERS = 8
INV_P_W = 48.0
INV_P_FINGERS = 8
NAND_N_W = 5.0                       # each of the two series devices
NAND_N_FINGERS = 2
NAND_P_W = 6.0                       # each of the two parallel devices
NAND_P_FINGERS = 2

# switch slice placement in its unit cell, lower-left corner, um
SLICE_X = 0.0
SLICE_Y = 0.05

# LO tree: W is the total width of one device over its fingers, um, L = SLICE_L. Six
# inverters from the tuner to the leaves keep the path from LO pin to probe non-inverting.
# The receiver is the only load the tuner's output stage sees through the route.
TREE_RECEIVER_N_W = 5.0
TREE_RECEIVER_P_W = 12.0
TREE_PREDRIVER_N_W = 10.0
TREE_PREDRIVER_P_W = 24.0
TREE_INPUT_N_W = 15.0
TREE_INPUT_P_W = 36.0
TREE_FIRST_N_W = 40.0
TREE_FIRST_P_W = 94.5
TREE_TRUNK_N_W = 80.0
TREE_TRUNK_P_W = 189.0
TREE_ROW_N_W = 21.0
TREE_ROW_P_W = 45.5

# duty tuners: starving devices in units of the unit width, sized by eq. 3.16
TUNER_COARSE_S = (5.0, 1.0)          # baseline and first coarse device; 4 coarse devices
TUNER_FINE_S = (17.0, 1.0)           # baseline and first fine device; 7 fine devices
TUNER_COARSE_UNIT_W = 0.65
TUNER_COARSE_L = 0.45
TUNER_FINE_UNIT_W = 0.65
TUNER_FINE_L = 0.45
TUNER_COARSE_N_W = 4.0               # series device of the coarse stage, on the tuned edge
TUNER_COARSE_P_W = 5.0               # untuned pull-up of the coarse stage
TUNER_FIRST_N_W = 3.0                # restoring inverter after the coarse stage
TUNER_FIRST_P_W = 5.5
TUNER_FINE_N_W = 4.0
TUNER_FINE_P_W = 5.0
TUNER_OUT_N_W = 5.0                  # restoring inverter after the fine stage
TUNER_OUT_P_W = 12.0

# PMOS-based tuner: the tuned side is PMOS, so its series and starving devices are wider by
# the P to N ratio, and the untuned pull-down is an NMOS
TUNER_P_SCALE = 2.5
TUNER_P_COARSE_N_W = 2.0             # untuned pull-down of the coarse stage
TUNER_P_FINE_N_W = 2.4

# SCPA6 assembly, um. The supply grid is Metal1 row rails (the slices' own rails, joined
# across the column gaps), a Metal2 strap on every column boundary (VDD on even boundaries,
# VSS on odd ones) and a VDD and a VSS Metal3 collector under each of the bottom and top
# dummy rows.
STRAP_W = 1.4
STRAP_RIGHT = 0.1                    # right edge of a strap, from its column boundary
COLLECTOR_W = 3.0

# code enables: Metal3 tracks in the band under each core row, Metal4 buses in the left dummy column
ENABLE_PITCH = 0.41
ENABLE_X = 0.97                      # the enable riser, from the slice's left edge

# NMOS decoupling under every unit of the bottom and top dummy rows, and the same device in the
# free corners of the block: gate on VDD, drain, source and bulk on VSS
DECAP_W = 12.0                       # total over the fingers
DECAP_L = 1.2
DECAP_FINGERS = 4
DECAP_ROW_COUNT = 36
DECAP_FILL = ((4, 3), (5, 3), (3, 4))   # columns and rows of the three fields: left, middle, right
DECAP_COUNT = DECAP_ROW_COUNT + sum(columns * rows for columns, rows in DECAP_FILL)
DECAP_PITCH_Y = 5.6

# tuner pair below the array, in one guard ring
TUNER_GAP = 4.0
