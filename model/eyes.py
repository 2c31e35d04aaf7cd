# ------------------------------------------------------------------------------
# eyes.py
# The model's eyes beside the transistor lane's
# ------------------------------------------------------------------------------

from model import pda, sweep
from sim import measure
from sim.slice_deck import LEAD_IN, UI, WARMUP_BITS


def budget_eye(design, phase):
    """The model's own eye at a sampling phase: peak distortion with h1 removed, less crosstalk at the bench's phase."""
    return sweep.bench_eye(design["pulses"]["victim"], design["pulses"]["aggressors"], phase)


def model_eye(design, bits, aggressors, time, delay=None):
    """Eye of the model's waveform, measured exactly as the lane's eye.

    The waveform is the victim's pulse response over the lane's bits plus each
    aggressor's single-bit response over its own pattern, every bit starting
    where the lane's sources start it. It is read at the lane's own eye delay,
    so both eyes sample the same phase.
    """
    victim_time, victim = design["pulses"]["victim"]
    wave = pda.superpose(bits, victim_time, victim, LEAD_IN, UI, time)
    for pattern, (aggressor_time, aggressor) in zip(aggressors, design["pulses"]["aggressors"]):
        wave += pda.superpose(pattern, aggressor_time, aggressor, LEAD_IN, UI, time)
    return measure.eye_with_h1_removed(time, wave, bits, LEAD_IN, UI, warmup=WARMUP_BITS, delays=(0.0, 6 * UI),
                                       at=delay)
