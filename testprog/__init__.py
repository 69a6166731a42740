# ==========================================================================
# __init__.py : ledgersense production test program
# ==========================================================================
from .program import (GAINS, READINGS, ProgramError, evaluate,
                      gain_error_pct, gain_from_force, offset_from_short,
                      read_readings)

__all__ = ["GAINS", "READINGS", "ProgramError", "evaluate",
           "gain_error_pct", "gain_from_force", "offset_from_short",
           "read_readings"]
