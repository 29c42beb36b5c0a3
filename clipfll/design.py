# ----------------------------------------------------------------------------
# design.py    Design constants shared by the benches
# ----------------------------------------------------------------------------

TARGET_HZ = {"10M": 10e6, "2M5": 2.5e6}

# Trim code
NOMINAL_COARSE = 26
NOMINAL_FINE   = 32
CODE_MAX       = 63

# Capacitance on VC against code, from the front-end trim testbench at tt on
# the extracted front end (codes 0/0, 26/32 and 63/63)
C_FIXED_F      = 0.721e-12
C_COARSE_F     = 11.5e-15
C_FINE_F       = 0.254e-15

# Loop start
# The enable clamp takes about 1 mV out of VCTRL before EN rises (1.05 mV at
# tt, 125 C), which the loop needs some 30 periods to win back. A run starts
# higher by the dip, read DIP_READ_EDGES edge times after EN and learnt.
DIVIDER_RATIO  = 0.616
VCTRL_GUESS    = {"10M": 0.8, "2M5": 0.8}
VCTRL_OFFSET   = {"10M": 0.0, "2M5": 0.0}
ENABLE_DIP_V   = 1.0e-3
DIP_READ_EDGES = 10

# Loop run length
# A run holds the periods until the meter's window may open from the run's
# predicted start error, the window and a margin. The loop's slower pole
# decays by 0.77 to 0.85 a period (L of 0.18 to 0.15), and the meter reads
# decays up to 0.95 where the loop's wander of a few 1e-4 meets the tail, so
# runs are planned at DECAY_PLAN. Even a run started at the locked VCTRL
# starts about START_ERROR off in ln f, because VIN, VRS and the plates start
# from the operating point.
DECAY_PLAN     = 0.88
START_ERROR    = 0.006
RUN_MARGIN_PERIODS = 4
CONTINUATIONS  = 1

# Meter bound and solver of each testbench
# A row is read to about a twentieth of its limit, never finer than 1e-4: the
# meter's window opens once a settling tail can bias the mean by less than the
# bound. KLU reads about 120 ppm high and spreads by about 170 ppm, so it runs
# only where a twentieth of the limit lies above that. The runs of one chain (a
# trim and every run started from it) share one bound and one solver, so the
# offset of the solver cancels.
BIAS_BOUND = {"typ":       2.5e-3,
              "lock":      2.5e-4,
              "trim":      1e-4,
              "accuracy":  5e-4,
              "supply":    1e-4,
              "ripple":    1.5e-4,
              "stability": 1e-4}
SOLVER     = {"typ":       "klu",
              "lock":      "klu",
              "trim":      "sparse",
              "accuracy":  "klu",
              "supply":    "sparse",
              "ripple":    "sparse",
              "stability": "klu"}


def chain(bench):
    """Meter bound and solver of a testbench's runs, as keywords of loop.Run."""
    return {"bound": BIAS_BOUND[bench], "solver": SOLVER[bench]}

# Loop run
TRAN_STEP_S    = 1e-9
MAX_STEP_S     = {"10M": 0.25e-9, "2M5": 0.5e-9}
ENABLE_AT_S    = 0.2e-9
EDGE_S         = 0.2e-9
SUPPLY_OHMS    = 1.0
CLK_OUT_LOAD_F = 20e-15

# Supply steps of the supply testbench
SUPPLY_RAMP_S  = 100e-9

# Supply ripple
RIPPLE_PP_V    = 0.1
RIPPLE_HZ      = 1e6
RIPPLE_EDGE_S  = 2e-9
