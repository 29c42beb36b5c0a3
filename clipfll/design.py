# ----------------------------------------------------------------------------
# design.py    Design constants shared by the benches
# ----------------------------------------------------------------------------

TARGET_HZ = {"10M": 10e6, "2M5": 2.5e6}

# Trim code
NOMINAL_COARSE = 26
NOMINAL_FINE   = 32
CODE_MAX       = 63

# Capacitance on VC against code, from the front-end trim testbench at tt
C_FIXED_F      = 0.719e-12
C_COARSE_F     = 10.64e-15
C_FINE_F       = 0.30e-15

# Loop start
DIVIDER_RATIO  = 0.497
VCTRL_GUESS    = {"10M": 0.8, "2M5": 0.8}

# Loop run
LOOP_PERIODS   = 64
CHAINED_PERIODS = 58
FRESH_MARGIN   = 1.3
TRAN_STEP_S    = 1e-9
MAX_STEP_S     = {"10M": 0.25e-9, "2M5": 0.5e-9}
ENABLE_AT_S    = 0.2e-9
SUPPLY_OHMS    = 1.0
CLK_OUT_LOAD_F = 20e-15

# Supply ripple
RIPPLE_PP_V    = 0.1
RIPPLE_HZ      = 1e6
RIPPLE_EDGE_S  = 2e-9
