# ------------------------------------------------------------------------------
# lane.py
# Model and transistor lane benches at one corner
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from model.design import design_point, print_design, print_sweep, save, width_sweep
from model.eyes import budget_eye, model_eye
from rxlane.training import print_trace, train
from sim import measure, prbs, spice
from sim.cpu import cpu_seconds
from sim.slice_deck import (BIT_RATE, COUNTED_BITS, LEAD_IN, SLICERS, UI, WARMUP_BITS, from_environment, lane_run,
                            sampling_point, speculative_figures, trim_step, words_on_clock)


def print_speculative(figures):
    for name, entry in figures["thresholds"].items():
        print(f"threshold_{name}_mv = {entry['realised'] * 1e3:.3f}")
        print(f"code_threshold_{name}_mv = {entry['coded'] * 1e3:.3f}")
    print(f"threshold_error_steps = {max(entry['error_steps'] for entry in figures['thresholds'].values()):.4f}")
    for phase in ("even", "odd"):
        print(f"disagreements_{phase} = {figures['disagreements'][phase]}")
        print(f"decided_{phase} = {figures['decided'][phase]}")
    print(f"disagreements = {min(figures['disagreements'].values())}")


def model_bench(setting, say):
    def print_figure(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    design = design_point(setting, trim_step(setting), say)
    print_design(design, print_figure)
    points, scale, transmitter = width_sweep(setting, design, say)
    best, edge = print_sweep(design["card"], points, scale, transmitter, print_figure, say)
    save(setting, design, points, best, edge)
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="transistor lane at one corner, or the model alone")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--model", action="store_true", help="stop after the model's block runs, budget and sweep")
    parser.add_argument("--swing", type=float, default=60.0, help="photocurrent swing, uApp")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed")
    parser.add_argument("--prbs-state", type=lambda text: int(text, 0), default=0x7F, help="PRBS7 start state")
    parser.add_argument("--aggressor-states", type=lambda text: int(text, 0), nargs=2, default=[0x0F3, 0x1D2B],
                        help="PRBS9 and PRBS15 start states of the two aggressors")
    arguments = parser.parse_args()
    setting = from_environment(arguments, "model" if arguments.model else "lane")
    say = lambda text: print(f"{'model' if arguments.model else 'lane'} {setting.corner}: {text}", flush=True)
    if arguments.model:
        return model_bench(setting, say)

    # block runs of the model give the pulse, offsets and clock phase
    step = trim_step(setting)
    design = design_point(setting, step, say, power=False)
    time, response = design["pulses"]["victim"]
    sample = sampling_point(time, response, 0.0)
    clock_phase = design["slice"]["clock_phase"]
    offsets = design["offsets"]
    say(f"h0 {sample['h0'] * 1e3:.1f} mV, h1 {sample['h1'] * 1e3:.1f} mV, other ISI {sample['isi'] * 1e3:.1f} mV, "
        f"phase {sample['phase'] * 1e12:.1f} ps")
    training, ideal, tau = train(setting, design, sample, say)
    codes = training["codes"]
    print_trace(training["trace"], say)
    say("offsets " + ", ".join(f"{name} {offsets[name] * 1e3:+.1f} mV" for name in SLICERS)
        + f", step {step * 1e3:.2f} mV")
    say("codes found " + ", ".join(f"{name} {codes[name]}" for name in SLICERS)
        + "; ideal " + ", ".join(f"{name} {ideal[name]}" for name in SLICERS))

    say(f"PRBS7 run, {WARMUP_BITS + COUNTED_BITS} bits")
    count = WARMUP_BITS + COUNTED_BITS
    bits = prbs.prbs7(count, arguments.prbs_state)
    aggressors = (prbs.prbs9(count, arguments.aggressor_states[0]), prbs.prbs15(count, arguments.aggressor_states[1]))
    waves, analog = lane_run(setting, codes, sample, clock_phase, bits, aggressors)

    _, words = words_on_clock(waves, setting.vdd)
    comparison = measure.compare_bits(bits, words, warmup=WARMUP_BITS)
    eye = measure.eye_with_h1_removed(waves["time"], waves["data"] - waves["mid"], bits, LEAD_IN, UI,
                                      warmup=WARMUP_BITS, delays=(0.0, 6 * UI))
    window = (LEAD_IN + WARMUP_BITS * UI, LEAD_IN + len(bits) * UI)
    energy = measure.energy_per_bit(waves["time"], waves["supply"], setting.vdd, *window, BIT_RATE)
    superposed = model_eye(design, bits, aggressors, np.arange(0.0, waves["time"][-1], 0.5e-12), eye["delay"])
    modelled = budget_eye(design, eye["delay"])
    speculative = speculative_figures(setting, waves, analog, codes, bits, sample)

    print(f"h1_mv = {sample['h1'] * 1e3:.3f}")
    print(f"sample_phase_ps = {sample['phase'] * 1e12:.2f}")
    print(f"settling_ns = {tau * 1e9:.2f}")
    print(f"training_changes = {len(training['trace'])}")
    for name in SLICERS:
        print(f"offset_{name}_mv = {abs(offsets[name]) * 1e3:.3f}")
        print(f"code_{name} = {codes[name]}")
        print(f"ideal_code_{name} = {ideal[name]}")
    if comparison["latency"] is not None:
        print(f"latency_bits = {comparison['latency']}")
    print(f"errors = {comparison['errors']}")
    print(f"bits = {comparison['bits']}")
    print(f"eye_mv = {eye['height'] * 1e3:.3f}")
    print(f"eye_ui = {eye['width']:.4f}")
    print(f"eye_delay_ps = {eye['delay'] * 1e12:.2f}")
    print(f"energy_pj = {energy:.4f}")
    print_speculative(speculative)
    print(f"model_eye_mv = {modelled * 1e3:.3f}")
    print(f"eye_ratio = {modelled / eye['height']:.4f}")
    print(f"superposition_eye_mv = {superposed['height'] * 1e3:.3f}")
    print(f"superposition_ratio = {superposed['height'] / eye['height']:.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"lane bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
