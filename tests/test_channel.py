# ------------------------------------------------------------------------------
# test_channel.py
# Bench channel pulse response against its transfer function
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from sim import corners, prbs, spice, stimulus

UI = 62.5e-12
STEP = 0.5e-12
POINTS = 4000
PULSE_START = 100e-12
PULSE_POWER = 75e-6
TERMINATION = 50.0
BUTTERWORTH_HZ = 7.215e9

# the lane's own 30-bit PRBS7 and aggressor sources ride along on resistor loads
SOURCE_BITS = 30
LEAD_IN = 0.5e-9


def pwl_points(text):
    tokens = text[4:-1].replace("+", " ").split()
    times = [float(token[:-1]) * 1e-12 for token in tokens[0::2]]
    return np.array(times), np.array([float(token) for token in tokens[1::2]])


@pytest.fixture(scope="module")
def channel_run(tmp_path_factory):
    pulse = stimulus.nrz_pwl([1, 0], 0.0, PULSE_POWER, PULSE_START, 0.0, stimulus.OPTICAL_EDGE)
    victim = stimulus.optical_pwl(prbs.prbs7(SOURCE_BITS), lead_in=LEAD_IN)
    aggressor = stimulus.aggressor_pwl(prbs.aggressor_patterns(SOURCE_BITS)[0], 0.35, lead_in=LEAD_IN)
    deck = "\n".join([
        "bench channel pulse response",
        corners.header("tt"),
        f'.include "{corners.ROOT / "channel" / "vcsel_fibre.sp"}"',
        f'.include "{corners.ROOT / "channel" / "pd_package.sp"}"',
        "",
        "* one-UI optical pulse, also the AC drive",
        f"Vpower power 0 dc 0 ac 1 {pulse}",
        "Xfibre power power_rx 0 vcsel_fibre",
        "Xpd power_rx pad agg1 agg2 0 pd_package",
        f"Rterm pad 0 {TERMINATION}",
        f"Vagg1 agg1 0 {stimulus.dc_pwl(0.35)}",
        f"Vagg2 agg2 0 {stimulus.dc_pwl(0.35)}",
        "",
        "* lane sources on their own loads",
        f"Vvictim victim 0 {victim}",
        "Rvictim victim 0 1k",
        f"Vaggressor aggressor 0 {aggressor}",
        "Raggressor aggressor 0 1k",
        "",
        ".save @g.xpd.gpd[i] power power_rx pad agg1 victim aggressor",
        ".control",
        f"tran {STEP:.3e} 3n 0 {STEP:.3e}",
        "wrdata pulse.txt @g.xpd.gpd[i] v(pad) v(victim) v(aggressor) v(agg1)",
        f"ac lin {POINTS // 2 + 1} 0 {POINTS // 2 / (POINTS * STEP):.6e}",
        "wrdata transfer.txt v(pad) v(power_rx)",
        ".endc",
        ".end",
        "",
    ])
    folder = tmp_path_factory.mktemp("channel")
    spice.run(deck, folder, "channel", minutes=2)

    time, waves = spice.read_wrdata(folder / "pulse.txt", 5)
    transfer = np.loadtxt(folder / "transfer.txt", ndmin=2)
    grid = STEP * np.arange(POINTS)
    return {
        "grid": grid,
        "power": np.interp(grid, *pwl_points(pulse.text)),
        "photocurrent": np.interp(grid, time, waves[:, 0]),
        "pad": np.interp(grid, time, waves[:, 1]),
        "time": time,
        "victim": waves[:, 2],
        "aggressor": waves[:, 3],
        "quiet": waves[:, 4],
        "victim_source": victim,
        "aggressor_source": aggressor,
        "frequency": transfer[:, 0],
        "pad_transfer": transfer[:, 1] + 1j * transfer[:, 2],
        "fibre_transfer": transfer[:, 4] + 1j * transfer[:, 5],
    }


def response_by_fft(power, transfer):
    return np.fft.irfft(np.fft.rfft(power) * transfer, n=POINTS)


def test_ac_grid_matches_fft_bins(channel_run):
    bins = np.fft.rfftfreq(POINTS, STEP)
    assert np.allclose(channel_run["frequency"], bins, rtol=1e-9, atol=1.0)


def test_fibre_loses_4_db_at_8_ghz(channel_run):
    frequency, transfer = channel_run["frequency"], channel_run["fibre_transfer"]
    index = int(np.argmin(abs(frequency - 8e9)))
    assert frequency[index] == pytest.approx(8e9)
    assert 20 * np.log10(abs(transfer[index]) / abs(transfer[0])) == pytest.approx(-4.0, abs=0.1)


def test_photocurrent_pulse_matches_butterworth(channel_run):
    ratio = channel_run["frequency"] / BUTTERWORTH_HZ
    butterworth = 0.8 / (1 - ratio ** 2 + 1j * np.sqrt(2) * ratio)
    expected = response_by_fft(channel_run["power"], butterworth)
    measured = channel_run["photocurrent"]
    peak = expected.max()
    assert 0.85 < peak / (0.8 * PULSE_POWER) < 1.0
    assert np.abs(measured - expected).max() < 0.02 * peak


def test_pad_pulse_matches_ac_transfer(channel_run):
    # the photocurrent is drawn out of the photodiode node, so more light pulls the pad down
    expected = response_by_fft(channel_run["power"], channel_run["pad_transfer"])
    measured = channel_run["pad"]
    peak = np.abs(expected).max()
    assert -expected.min() == peak
    assert peak > 0.5 * 0.8 * PULSE_POWER * TERMINATION
    assert np.abs(measured - expected).max() < 0.02 * peak


def test_lane_sources_in_ngspice(channel_run):
    time = channel_run["time"]
    victim, aggressor = channel_run["victim_source"], channel_run["aggressor_source"]
    assert np.interp(LEAD_IN / 2, time, channel_run["victim"]) == pytest.approx(62.5e-6, rel=1e-6)
    centres = np.interp(victim.times + UI / 2, time, channel_run["victim"])
    assert np.allclose(centres, np.where(victim.bits == 1, 100e-6, 25e-6), rtol=1e-6)
    centres = np.interp(aggressor.times + UI / 2, time, channel_run["aggressor"])
    assert np.allclose(centres, np.where(aggressor.bits == 1, 0.365, 0.335), rtol=1e-6)
    assert np.allclose(channel_run["quiet"], 0.35, rtol=1e-9)
