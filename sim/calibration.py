# ------------------------------------------------------------------------------
# calibration.py
# Kept trim code of the sequencer's calibration
# ------------------------------------------------------------------------------

import numpy as np


class CalibrationError(RuntimeError):
    pass


# The sequencer bisects the codes on the ones density at zero input and keeps,
# of the two codes around the flip, the one whose density lies nearer one
# half, the lower on a tie. Without noise that is the code whose threshold
# lies nearer zero.

def nearer_code(low, high):
    """Kept code of a pair (code, threshold) around the flip, the lower on a tie."""
    (low_code, low_threshold), (high_code, high_threshold) = low, high
    if high_code != low_code + 1:
        raise CalibrationError(f"codes {low_code} and {high_code} are not neighbours")
    if not (np.isfinite(low_threshold) and np.isfinite(high_threshold)):
        raise CalibrationError(f"codes {low_code} and {high_code}: a threshold is not finite")
    if not low_threshold <= 0 < high_threshold:
        raise CalibrationError(f"thresholds {low_threshold * 1e3:+.4f} mV at code {low_code} and "
                               f"{high_threshold * 1e3:+.4f} mV at code {high_code} do not straddle zero")
    low_distance, high_distance = -low_threshold, high_threshold
    return low_code if low_distance <= high_distance else high_code
