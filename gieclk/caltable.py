# ==============================================================================
#  caltable.py - Kvco calibration table of the pump code
# ==============================================================================

# The pump gives (12 + code) units of 1.25 uA, and 3 MHz needs about 10 uA
# over Kvco/f (in 1/V). The calibration counts divider cycles over 4096
# reference cycles with vctrl at each end of the drift window (0.2857 VDD
# apart), so the count difference D is 4096 * Kvco/f * 0.2857 VDD. The unit
# current scales with VDD as D does, which leaves (12 + code) = 6553.6 / D at
# every supply.

CYCLES = 4096
UNITS_OFFSET = 12
PRODUCT = 6553.6
CODES = 32


def bounds():
    """Count-difference bounds B[0] > B[1] > ... > B[32]; code c is taken for
    B[c + 1] < D <= B[c], and a D outside B[0] to B[32] is a failed calibration."""
    return [round(PRODUCT / (index + UNITS_OFFSET - 0.5)) for index in range(CODES + 1)]


def pump_code(difference):
    """(code, cal_fail) for a count difference, clamped to 0 and 31."""
    limits = bounds()
    if difference > limits[0]:
        return 0, True
    if difference <= limits[CODES]:
        return CODES - 1, True
    code = sum(1 for limit in limits[1:CODES] if difference <= limit)
    return code, False
