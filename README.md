# wraplinkrx

wraplinkrx is the receive slice of a four-lane short-reach VCSEL optical module. It takes the photocurrent of one lane at 16 Gb/s NRZ and delivers 8-bit words at 2 GHz to the lane logic, in ASAP7 FinFETs at 0.7 V. The inverter TIA is sized for link energy rather than least noise, and a loop-unrolled one-tap DFE at half rate recovers the bandwidth that it gives up. This is a pre-layout design on predictive models: every block is a hand-written transistor netlist with ideal resistors and capacitors and estimated wire loads.

## Block diagram

```
 PD 100 fF --0.4 nH-- pad (pad_esd) -- tia --Cc-- cherry_hooper -- cal_switch --Cs--+-- inp of 4 slicers
                                                                                   |
     replica tia -- vb -- replica cherry_hooper -- ref_filter --Cs-- inn of slicer k (Rs to trim tap k)

 strongarm x4 (E+ E- on ck, O+ O- on ckb) -> sr_latch x4 -> spec_mux x2 -> dlatch x2 -> demux 1:4 x2 -> d[7:0]
 ck_in, ckb_in 8 GHz -> clk_buf -> div2 (4 GHz I/Q) -> div2 (2 GHz I/Q) -> clk_2g;  div_rst -> dff synchroniser
```

The threshold of each slicer is set on its reference side by a 7-bit trim DAC between the shared ladder rails, so a code step is a resistor ratio times vdd (vdd/250). The two slicers of each phase sit at +h1 and -h1, and the select of each phase takes the other phase's latched bit. The leaf cells are in `circuits/`, the levels above them in `circuits/assembly/`, and the bench channel (VCSEL and fibre response, photodiode, bond wires and aggressor pads) in `channel/`.

## Results

The table below gives the figures of the transistor lane and the block runs. Every figure names the run that made it and is from the schematic (transistor netlists, mismatch seed 1). No figure comes from the model yet, and no layout exists.

The lane rows come from `signoff sim signoff/rx_lane.toml lane --corner CORNER` (the lane bench, rxlane/lane.py) at each corner, PRBS7 at 60 uApp with both aggressors switching. The block rows come from the design review's runs named in the last column.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Bit errors, PRBS7, 60 uApp | 0 of 254 | 0 of 254 | 0 of 254 | 0, at least 254 bits | schematic, lane bench |
| Eye at the slicer input, h1 removed | 132 mV, 0.95 UI | 90 mV, 0.94 UI | 156 mV, 0.90 UI | 60 mV and 0.40 UI at ss | schematic, lane bench |
| Eye, input-referred (eye over z_mid) | 38 uA | 32 uA | 43 uA | 26 uA at ss (design review R4) | schematic, lane bench and r5_frontend_ac |
| Receiver energy, clocks and replica included | 0.313 pJ/bit | 0.216 pJ/bit | 0.473 pJ/bit | 0.6 pJ/bit at tt (stretch 0.4) | schematic, lane bench |
| h1 at the sampling delay | 44.2 mV | 48.7 mV | 29.5 mV | | schematic, lane bench pulse runs |
| Slicer offsets at code 64 (lane seed, largest) | 1.3 mV | 2.0 mV | 0.8 mV | printed | schematic, lane bench threshold runs |
| Front-end transimpedance, bandwidth | 3.47 kOhm, 9.3 GHz | 2.79 kOhm, 5.7 GHz | 3.63 kOhm, 14.4 GHz | | schematic, r5_frontend_ac |
| Input-referred noise to 16 GHz | 0.99 uA rms | 1.01 uA rms | 0.98 uA rms | 1.5 uA rms | schematic, r5_frontend_ac (not yet a sign-off bench) |
| clk_2g after a divider reset: shortest high, low | 254 ps, 246 ps | 255 ps, 245 ps | 254 ps, 246 ps | | schematic, r3_divider_reset |
| Demux flip-flop setup and hold, skew and duty error | 40 ps, 40 ps | 36 ps, 37 ps | 42 ps, 43 ps | | schematic, r1_decision_timing |

![Eye at the slicer input at ss](doc/figures/eye_ss.png)

The lane figures come from a transient of a few hundred bits: the error count says that these bits were decided right, not that the bit error rate is low, and ngspice's devices are silent in a transient.

## Getting started

Two commands do all the set-up on a fresh machine with the kit tools (ngspice with OSDI, the ASAP7 models under `PDK_ROOT`, and `signoff`). Each installs the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make lane` | main job: the transistor lane at tt, from block runs to the PRBS7 run, printing its progress and figures (about 15 CPU minutes) |
| `make test` | the project's tests (`python3 -m pytest -q tests`) |

`make lane CORNER=ss` runs another corner. `make r1`, `make r2`, `make r3` and `make r5` run the design review's runs (doc/design_review.rst).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff run signoff/rx_lane.toml` runs every bench at the corners of the locked limits and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows and parts are still open it ends with SIGNOFF OPEN, which means that everything that failed is listed in `signoff/pending` with its reason. `signoff/rx_lane.limits.toml` is an equal copy of the locked limits, and `signoff/rx_lane.toml` adds the leaf cells and the benches. CI (`.ci/run`) installs what it uses, runs `make test`, then the whole sign-off run, and prints its wall time and the CPU of each bench.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | leaf cells, one subcircuit a file |
| circuits/assembly/ | front end, slicer bank, decision path, clocking, demux, slice |
| channel/ | bench channel: VCSEL and fibre response, photodiode and bond wires |
| benches/ | ngspice decks of the block runs |
| rxlane/ | lane bench, stimulus, measurements, deck runner |
| tests/ | pytest tests; tests/cases holds inputs written here |
| doc/ | design review, datasheet and design notes |
| signoff/ | sign-off configuration, locked limits copy, pending list |
