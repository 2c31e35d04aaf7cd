# wraplinkrx

wraplinkrx is the receive slice of a four-lane short-reach VCSEL optical module. It takes the photocurrent of one lane at 16 Gb/s NRZ and delivers 8-bit words at 2 GHz to the lane logic, in ASAP7 FinFETs at 0.7 V. The inverter TIA is sized for link energy rather than least noise, and a loop-unrolled one-tap DFE at half rate recovers the bandwidth that it gives up. This is a pre-layout design on predictive models: every block is a hand-written transistor netlist with ideal resistors and capacitors and estimated wire loads.

## Block diagram

```
 PD 100 fF --0.4 nH-- pad (pad_esd) -- tia --Cc-- cherry_hooper -- cal_switch --+--Cs k-- inp of slicer k (Rs to trim_dac k)
                                                                                |   x4
     Cdummy -- replica tia -- vb -- replica cherry_hooper -- dummy switch -----------Cs k-- inn of slicer k (Rs to mid tap)

 strongarm x4 (E+ E- on ck, O+ O- on ckb) -> sr_latch x4 -> spec_mux x2 -> dlatch x2 -> demux 1:4 x2 -> d[7:0]
 ck_in, ckb_in 8 GHz -> quadrature (RC polyphase) -> phase_interp (32 legs, 2 signs) -> clk_buf
     -> div2 (4 GHz I/Q) -> div2 (2 GHz I/Q) -> clk_2g;  div_rst -> dff synchroniser
```

The threshold of each slicer is set on its data side. Each slicer has its own coupling capacitor, biased through Rs at vdd/2 - T by its own 7-bit trim DAC between the shared ladder rails, while its reference side is biased at the ladder's mid tap. Both inputs therefore sit at vdd/2 whenever a slicer decides at its threshold, and a higher code gives a higher threshold, about vdd/258 a code. The two slicers of each phase sit at +h1 and -h1, and the select of each phase takes the other phase's latched bit. The Cherry-Hooper stage limits the front end's bandwidth with a gate resistor and a gate-capacitance load, so the aggressors' fast edges do not reach the slicers. The lane sets its own sampling phase. A quadrature RC polyphase filter turns the bench clocks into four 8 GHz phases, and a 32-leg current-mode phase interpolator mixes two of them by a 7-bit phase code and restores CMOS edges, so the slicer clock moves around one clock period in steps of 1/128 of it. The logic's sequencer trains that code from the PRBS checker's errors, and the bench's clock sources keep one fixed edge at every corner (CLOCK_DELAY = 0 s) that no model sets. The leaf cells are in `circuits/`, the levels above them in `circuits/assembly/`, and the bench channel (VCSEL and fibre response, photodiode, bond wires and aggressor pads) in `channel/`.

## Results

The table below holds every row of the specification, named as in the locked limits, then the project's own rows and a few more figures. Each figure names the bench that made it and says whether it comes from the schematic (transistor netlists with ideal R and C, estimated wire loads, mismatch seed 1), from the model, or from the layout. The routed logic is the one layout on ASAP7, and the slice is not drawn there. The slicer drawn on IHP SG13G2 has a section of its own below.

The figures come from the clean-clone CI run on 385021d (`signoff run signoff/rx_lane.toml` in `.ci/run`), where H1_START resets to 8 codes. The rows marked as make targets were run once outside CI on an earlier version, and the demux figures come from `signoff sim` on an earlier version with the same cells. The lane runs PRBS7 at 60 uApp through the channel with both aggressors switching, on the trim codes and phase code that the logic's sequencer found on the model of that corner, and starts from the operating point of its analog part and clock path at those codes.

| Row | Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|---|
| prbs_tt, prbs_corners | Bit errors, PRBS7, 60 uApp | 0 | 0 | 0 | 0 | schematic, lane |
| prbs_bits | Bits compared | 254 | 254 | 254 | at least 254 | schematic, lane |
| eye_height | Eye at the slicer input, h1 removed | 111.0 mV | 85.4 mV | 125.7 mV | 60 mV at ss | schematic, lane |
| eye_width | Eye width, h1 removed | 0.938 UI | 0.955 UI | 0.925 UI | 0.40 UI at ss | schematic, lane |
| energy, energy_stretch | Receiver energy, clocks, clock path and replica included | 0.345 pJ/bit | 0.239 pJ/bit | 0.518 pJ/bit | 0.6 pJ/bit at tt (stretch 0.4) | schematic, lane |
| prbs_45uA_stretch | Bit errors, PRBS7, 45 uApp | 0 of 254 | | | 0 at tt (stretch) | schematic, lane_45ua |
| model_agreement | Model budget eye over lane eye | 0.858 | 0.851 | 0.917 | 0.8 to 1.2 | model and schematic, lane |
| noise | Input-referred noise to 16 GHz at the slicer pair, both chains | 1.26 uA rms | 1.26 uA rms | 1.28 uA rms | 1.5 uA rms | schematic, frontend_noise |
| crosstalk | Crosstalk at the amplifier output, largest deviation (both aggressors against quiet) over the victim's peak-to-peak swing | 5.9 % | 4.4 % | 7.4 % | 10 % | schematic, crosstalk |
| offset_after_trim | Slicer offset after trim, worst of 20 seeds x 4 slicers, nearer of the two codes at the flip, searched with the other slicers at or near code 64 (the sequencer's order, not run, can leave more) | 1.34 mV | 1.35 mV | 1.42 mV | 8 mV | schematic, slicer_offset |
| offset_before_trim | Slicer offset before trim, worst | 9.91 mV | 10.06 mV | 10.08 mV | printed | schematic, slicer_offset |
| trim_range | Trim range, smaller end of the lane's four slicers | 167.6 mV | 158.8 mV | 176.0 mV | 150 mV | schematic, slicer_trim |
| trim_step | Largest trim step, every code (DC transfer fitted to 12 bisected codes) | 2.80 mV | 2.65 mV | 2.95 mV | 3 mV | schematic, slicer_trim |
| phase_step | Largest phase step between adjacent codes, all 128 | 1.297 ps | 1.377 ps | 1.557 ps | 1.95 ps | schematic, phase_interp |
| phase_monotonic | Phase rising at every code around the circle, 127 to 0 included | yes | yes | yes | rising | schematic, phase_interp |
| phase_skew | ckb_pi against ck_pi, largest offset from half a period | 0.615 ps | 0.839 ps | 0.776 ps | 3 ps | schematic, phase_interp |
| phase_supply | Phase against supply, largest at the codes beside each quadrant change | 0.027 ps/mV | 0.048 ps/mV | 0.015 ps/mV | 0.1 ps/mV | schematic, phase_interp |
| ber_estimate | Estimated BER at 60 uApp, 1.5 uA rms, 1 ps rms and the interpolator's supply term, aggressors at worst phase | 1e-17.5 | 1e-13.7 | 1e-19.4 | 1e-12 | model |
| link_energy_min, link_energy_ci_cd | Least link energy over C_I/C_D 0.2 to 1.3, and where | 0.678 pJ/bit at 0.20 | 0.696 pJ/bit at 0.30 | 0.789 pJ/bit at 0.20 | printed | model |
| logic_bench, logic_cases | Logic bench: cases run, cases failed | 31, 0 | | | at least 4 cases, 0 failures | RTL on the model, logic |
| reset_unknown | Output bits unknown after reset | 0 | | | 0 | RTL in Icarus, logic |
| setup_slow, hold_slow | Worst setup and hold slack, slow corner, 5 % derate | +0.058 ns, +0.058 ns | | | 0 ns | layout (routed logic), flow |
| setup_fast, hold_fast | Worst setup and hold slack, fast corner, 5 % derate | +0.189 ns, +0.011 ns | | | 0 ns | layout (routed logic), flow |
| route_violations | Detailed-route DRC violations | 0 | | | 0 | layout (routed logic), flow |
| lane_threshold | Realised slicer threshold less its code's, worst of four (project row) | 0.135 step | 0.096 step | 0.184 step | 0.25 step | schematic, lane |
| lane_phase | Slicer clock edge from the centre of the eye measured in the same run (project row) | 0.019 UI | 0.030 UI | 0.029 UI | 0.1 UI | schematic, lane |
| lane_disagreements | Counted bits on which a phase's two slicers decide apart, even and odd (project row) | 0, 0 | 1, 0 | 0, 0 | at least 1 (missed at every corner, pending) | schematic, lane |
| walk_lost_edges, walk_extra_edges | Divider edges lost and gained while the code crosses each quadrant change four times, lines 30 ps apart (project rows) | | 0, 0 | | 0 at ss | schematic, phase_walk |
| supply_gain | Largest transfer from vdd to a slicer's input pair, 10 MHz to 16 GHz (project row) | 0.68 V/V | 0.73 V/V | 0.73 V/V | 1 V/V | schematic, supply |
| decision_errors, decision_setup, decision_hold | Decision path: wrong bits of 168, setup and hold at the first demux stage (project rows) | | 0, 36.2 ps, 36.9 ps | 0, 42.2 ps, 42.7 ps | 0 bits, 0 ps | schematic, decision_timing |
| divider_reset_high, _low, _restart | clk_2g after a divider reset: shortest high, low; one restart phase (project rows) | 254 ps, 246 ps; yes | 255 ps, 245 ps; yes | 254 ps, 246 ps; yes | 225 ps | schematic, divider_reset |
| trim_settling | Data side after a code step 0 to 64 and the 1.4 us wait (project row) | | 0.029 mV | | 0.64 mV at ss | schematic, trim_settling |
| dac_step, dac_monotonic | Largest trim DAC step between adjacent codes, referred to the threshold, and every step rising (project rows) | 2.70 mV, yes | 2.56 mV, yes | 2.83 mV, yes | 3 mV, rising | schematic DC, dac_transfer |
| trim_monotonic | Every step of the threshold at every code rising (project row) | yes | yes | yes | rising | schematic, slicer_trim |
| | Trained phase code, and the model's eye centre code | 39 (38) | 30 (34) | 46 (46) | | RTL on the model, lane |
| | Sampling phase of the trained code after the optical bit's start | 108.8 ps | 115.9 ps | 101.7 ps | | model, lane |
| | Filter and interpolator power from vdd | 0.49 mW | 0.35 mW | 0.67 mW | printed (1.0 mW planned at tt) | schematic, model |
| | Front-end transimpedance and bandwidth at the slicer pair | 3.33 kOhm, 7.2 GHz | 2.69 kOhm, 5.0 GHz | 3.48 kOhm, 9.0 GHz | | schematic, frontend_noise |
| | h1 at the trained phase | 39.0 mV | 45.7 mV | 33.3 mV | | schematic, model block runs |
| | Trim codes E+, E-, O+, O- found by the sequencer on the model | 72, 57, 71, 59 | 73, 57, 72, 58 | 72, 58, 71, 59 | | RTL on the model, lane |
| | Lowest error-free swing over 254 bits, and the model's swing for 1e-12 (version before the interpolator) | 30 uApp (model 44.8) | 25 uApp (model 45.8) | 30 uApp (model 44.4) | printed | schematic and model, make sensitivity |
| | Error-free sampling window over 254 bits, and the model's width at 1e-12 (version before the interpolator) | | 48 to 64 ps (model 6.4 ps) | | printed | schematic and model, make timing-margin |

![Eye at the slicer input at ss](doc/figures/eye_ss.png)

The lane figures come from a transient of a few hundred bits: the error count says that these bits were decided right, not that the bit error rate is low, and ngspice's devices are silent in a transient. The BER is the model's estimate with the noise and jitter stated in the row.

The lane runs on its trained thresholds and phase: each slicer's realised threshold over the counted bits lies within 0.19 of a step of its code's, and the slicer clock lies within 0.04 UI of the centre of the eye that the same run measures, at every corner. At ss the two slicers of the even phase decide 1 bit apart, where the speculative select takes the right one, and those of the odd phase agree on every bit. At tt and ff the eye without the DFE is still open at 60 uApp, so the two slicers of a phase agree on every bit and the DFE widens the eye rather than deciding bits. The project row asking for a disagreement on each phase is therefore missed at every corner and listed in `signoff/pending`, and the speculative loop deciding bits at every corner of its rows is held by decision_timing, whose middle bits lie inside +-h1. The replica chain drives the reference sides directly, with a 126 fF dummy at its pad, so the supply reaches a slicer's input pair with at most 0.73 V/V, where one chain alone gives 6 to 12 V/V.

The TIA, with the five inverters that scale with it, sits at 104 fins, which is C_I/C_D = 0.21 at ss, 0.25 at tt and 0.26 at ff. With the noise taken at the slicer pair, both chains, the model's width sweep puts the least link energy at 0.20, the lower edge of the sweep, at tt and ff, and at 0.30 at ss, where the narrowest width's noise (1.78 uA rms) raises the swing it needs. Every width of the sweep meets the eye and BER rows, and the TIA sits within one sweep point of the model's choice at every corner. The 4 mA VCSEL bias of the reference point implies 2.44 dB of extinction and 109.7 uA of mean photocurrent, not the bench's 6 dB and 50 uA.

The items open in `signoff/pending` are listed in the datasheet's Section 9 and, with their recorded attempts, in the design review's Section 8. They are the pair disagreements, missed at every corner and out of reach at tt and ff by three recorded attempts, the eye at the crossed corner of ss devices with R and C 15 % low (42.4 mV on transistors, outside the locked corners), long-run patterns (a finding of the review of the built lane that waits for a PRBS31 mode), slicer_offset's CPU, which is at its aim of 800 s in one CI run and above it in the three after (979 s on 385021d), the CPU of phase_interp (537 s for three corners against 200 s), of the flow (847 s against 800 s) and of the logic bench (236 s against 200 s), the CPU of the whole CI run against the 6,276 s allowed for this round, the logic bench's phase aim at ss, the code walk's step spacing (1.25 ns against the logic's 32 ns), the CPU of the whole CI run on a machine slower than the one that ran it, findings of the logic and bench work (the divider watchdog, the midpoint rounding, the held-level deck's droop and the order of slicer_offset's shared decisions), and the six rows of the slicer drawn on IHP SG13G2, which are met on its extracted netlist but stay open because its trim is a schematic leaf with no layout. The phase interpolator's four rows, the lane's phase row, the code walk's two rows and the interpolator's planted fault are built and met. The locked limits also hold the three four-lane rows, whose clock spine, shared supply network, four-lane assembly and bench are not built yet, and the SG13G2 bank of four slicers is not built either, so they stand in the list as not built.

## Slicer drawn on IHP SG13G2

ASAP7 has no rule deck for analog layout, so the slicer is drawn on IHP SG13G2 at the lane's 8 GHz half-rate clock and signed off in its own configuration, `signoff/slicer_sg13g2.toml`. The ASAP7 lane does not use it. `slicer_sg` (circuits/sg13g2/slicer_sg.sp) is an HBT master-slave CML latch from a 2.5 V supply vcc, with emitter followers at its outputs only. `trim_sg` (circuits/sg13g2/trim_sg.sp) is a schematic leaf: 600 fF MIM couplings and bias resistors on both inputs, the ladder, and a 7-bit resistor DAC on the data side whose thick-oxide switches work at the bias level. `layout/slicer_sg.py` draws the slicer from the kit's fixed npn13G2 cell and its rppd PCells, mirrored about one axis and wired by hand, into build/layout (`make layout`; the GDS is not committed).

The figures below come from the slicer configuration's sign-off run in the clean-clone CI run on 239ebc5, on the slicer's netlist extracted by Magic from the drawn layout (wiring capacitance) with the schematic trim. The decision bench loads the slicer with a copy of its own trim and slicer, and the offsets come from the kit's 20 mismatch samples at tt.

| Row | Figure | tt | ss | ss_cold | ff | Limit | Source |
|---|---|---|---|---|---|---|---|
| decision_time | 5 mV, ck edge to half the output swing | 19.3 ps | 26.5 ps | 23.1 ps | 14.7 ps | 30 ps | layout (extracted), decision |
| output_swing | Settled differential swing | 496 mV | 507 mV | 467 mV | 497 mV | 300 mV | layout (extracted), decision |
| offset_before_trim | Offset before trim, 20 samples | 0.8 to 19.9 mV | | | | printed | layout (extracted), offset |
| offset_after_trim | Offset after calibration, 20 samples | at most 1.45 mV | | | | 8 mV | layout (extracted), offset |
| trim_range | Threshold range, smaller end | 167.4 mV | 157.0 mV | 158.2 mV | 178.0 mV | 150 mV | layout (extracted), trim |
| trim_step | Largest step, all 128 codes | 2.70 mV | 2.53 mV | 2.54 mV | 2.87 mV | 3 mV | layout (extracted), trim |
| power | Slicer and trim, vcc and vdd | 14.4 mW | | | | printed | layout (extracted), decision |

The kit's KLayout deck finds no DRC error in the 45.5 um by 36.6 um cell, netgen matches its 26 devices and 8 ports, and the extraction holds 61.7 fF of wiring. The planted fault `fault_slicer_layout` draws the vss rail without its substrate ties and is caught by LVS. The run ends with SIGNOFF OPEN: each row above is met, but the command fails a row while a cell of its bench has no layout, and trim_sg has none, so the six rows (with the project's trim_monotonic) stand in `signoff/pending`. The datasheet's Section 10 and the design notes of the slicer drawn on IHP SG13G2 give the details.

![Layout of slicer_sg](doc/figures/slicer_sg_layout.png)

## Getting started

Two commands do all the set-up on a fresh machine with the kit tools (ngspice with OSDI, the ASAP7 models under `PDK_ROOT`, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME`, and `signoff`). Each installs the Python packages of `requirements.txt` first, cocotb among them.

| Command | What it does |
|---|---|
| `make lane` | main job: the transistor lane at tt, from block runs to the PRBS7 run, printing its progress and figures (about 15 CPU minutes) |
| `make test` | the project's tests (`python3 -m pytest -q tests`) |

`make lane CORNER=ss` runs another corner. Single benches run through `signoff sim` at `CORNER`: `make model` (the model alone, with its width sweep), `make trim` (slicer_trim), `make offsets` (slicer_offset), `make crosstalk`, `make r5` (frontend_noise), `make supply` (the supply transfer to the slicer pairs), `make r3` (divider_reset), `make r12` (trim_settling), `make dac` (dac_transfer, each trim DAC at every code), `make demux`, and `make r1` (decision_timing at ss and ff). `make phase` runs the phase_interp bench at tt, ss and ff and the code walk at ss, and `make plots` draws the datasheet's figures from the runs of `make lane` and `make phase`. `make layout` draws the SG13G2 slicer, and `make slicer-sg` runs its decision, trim and offset benches at `CORNER` (tt, ss, ss_cold or ff). `make crossed` runs the short block benches at the crossed corners, and `make model-plots` redraws the model's figures from a `make model CORNER=ss` run. `make logic` runs the logic bench (the RTL's cocotb cases around the model and the reset test), and `make logic-cases` writes the model's slice parameters for tt, ss and ff into `tests/cases/logic` from fresh block runs. `make wire-sweep` runs the model at ss with the wire loads moved from 0.15 fF to 0.30 fF, and `make wire-lane` the transistor lane at ss with 0.30 fF. `make flow` puts the logic through the stock OpenROAD flow on asap7 (`flow/run.py`, about 8 minutes, detailed routing on two threads) and draws the routed logic, and `make sensitivity` and `make timing-margin` run the margin scans and draw their figure. The flow's own `make lvs` fails as installed on this machine, so the flow script does not call it, and no LVS of the routed logic is claimed.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff run signoff/rx_lane.toml` runs every bench of the lane at the corners of its rows and holds each figure to the specification's rows and to the project's own rows, and `signoff run signoff/slicer_sg13g2.toml` does the same, with DRC, LVS and extraction, for the slicer drawn on IHP SG13G2. Each run's last line is its verdict, and only SIGNOFF PASS is signed off. A check that fails and is listed in `signoff/pending` gives SIGNOFF OPEN. The lane's whole run of this version ends with SIGNOFF OPEN, because the project's row lane_disagreements is missed at every corner and stands as out of reach at tt and ff with the records of its three attempts (runs/lane_disagreements), and the four-lane rows have no bench yet, all standing in `signoff/pending`, and the slicer's ends with SIGNOFF OPEN because its rows wait for a layout of trim_sg. The items there without a configuration's name are the project's own, which the command does not check, and CI prints them all beside the verdicts. `signoff/rx_lane.limits.toml` and `signoff/slicer_sg13g2.limits.toml` are equal copies of the locked limits, and `signoff/rx_lane.toml` and `signoff/slicer_sg13g2.toml` add the leaf cells, the benches and the project's rows.

The whole run also plants the project's faults in a copy of the project. fault_circuit swaps two trim DAC leg weights and must fail dac_step, and fault_circuit_model_row writes the Cherry-Hooper's feedback resistor with one zero too many and must fail the model's ber_estimate. fault_logic declares the register of the settling wait one bit too narrow, so its 700 cycles wrap to 188, and must fail the logic bench. fault_speculative crosses sel and selb at the even speculative mux and must fail decision_errors. fault_phase_interp gives leg 16's two steering switches each other's gate lines, so one step in each quadrant moves the phase back, and must fail phase_monotonic; applied with `signoff` to a copy of this version it gave monotonic 0 at every corner, with largest steps of 3.46, 4.11 and 2.58 ps. fault_layout leaves the hold pass out of the timing repair after the clock tree, on the die of normal size, and must fail hold_slow: the host inputs, launched at the clk_500 pin ahead of the tree, and the reset release into the clk_500 synchroniser then arrive before their registers' clock edges. In the slicer's configuration, fault_slicer_layout draws the slicer's vss rail without its substrate ties and must fail LVS.

CI (`.ci/run`) installs what it uses (make, patch and Icarus Verilog from Debian's packages where they are missing, and the Python packages), runs `make test`, draws the SG13G2 slicer, then runs the slicer's whole sign-off and the lane's, and prints their wall times, the CPU of each command bench and of each fault's rerun, the time of each deck bench's one ngspice thread, and the user and system CPU of the set-up and tests, of each configuration and of the whole run. In the clean-clone CI run on 239ebc5, on a machine of 8 cores, 613 tests passed, all six planted faults were caught, and both configurations ended SIGNOFF OPEN. The whole run used 5,376 CPU seconds (set-up and tests 65 s, the SG13G2 slicer's configuration 542 s with its layout, the lane's 4,768 s) in 1,186 s of wall, against the 10,500 CPU seconds that let it finish within two hours on 2 cores. On the same machine this is about 0.6 of the CPU of the version before, so a machine that is much slower than this one could still miss that bound (design review, Section 9.1). The sign-off took 1,126 s of wall, 95 s for the slicer and 1,031 s for the lane. A second clean-clone CI run, on d947343, which differs only in its documents and pending reasons, gave every row's figure equal and used 5,356 CPU seconds in 1,155 s of wall. In the clean-clone CI run on 385021d, with the phase interpolator, 799 tests passed, all seven planted faults were caught, and both configurations ended SIGNOFF OPEN. The whole run used 9,929 CPU seconds (set-up and tests 79 s, the slicer's configuration 673 s, the lane's 9,176 s) in 2,539 s of wall on 8 cores. The clean-clone CI run on 106cfee, whose code differs only in H1_START, used 8,663 CPU seconds in 2,247 s of wall. The machine's speed moved between the two runs, because benches whose code is the same in both took up to 14 % more CPU in the second (crosstalk 200 s against 175 s). The run on 385021d lies within the 10,500 but misses the 6,276 CPU seconds allowed for this round, the 5,976 of the clean-clone CI run on d49a493 plus 300. Against that run the interpolator's bench, its fault and the walk add 1,230 s, the lane and model benches with the phase table 1,415 s, the larger logic's flow and layout fault 671 s and the logic bench and its fault 237 s, and part of each is the slower machine. The CPU of each bench is in the datasheet's verification section.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | leaf cells, one subcircuit a file |
| circuits/assembly/ | front end, slicer bank, decision path, clocking, demux, slice |
| circuits/sg13g2/ | the slicer and its trim on IHP SG13G2 |
| layout/ | the KLayout script that draws the SG13G2 slicer |
| channel/ | bench channel: VCSEL and fibre response, photodiode and bond wires |
| benches/ | ngspice decks of the block runs; benches/sg13g2 those of the SG13G2 slicer |
| rtl/ | lane logic in SystemVerilog: gearbox, PRBS checker, registers, sequencer, phase lines, top level |
| flow/ | the logic's OpenROAD flow script, its configuration, constraints and picture |
| tb/ | cocotb cases of the logic around the slice model, and the Icarus reset test |
| sim/ | pieces shared by the model and the benches: ngspice runs, corners, stimulus, PRBS, measurements, threshold searches, trim DAC transfer, the slice's decks |
| model/ | link-energy model: equations, block runs, design point and width sweep, eyes beside the lane's, slice model for the logic, plots |
| rxlane/ | bench scripts: lane, margin scans, logic bench, crosstalk, slicer, trim DAC, trim settling, decision timing and phase interpolator benches, plots, and the bring-up and phase runs that they share |
| tests/ | pytest tests; tests/cases holds inputs written here |
| doc/ | design review, datasheet and design notes |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| runs/ | records of runs that a row names, such as the attempts behind an out-of-reach row |

The Python code is laid out in three floors, so that data flows one way. sim/ imports nothing else of the project, model/ imports only sim/, and the bench scripts in rxlane/ import both but never each other, with the bring-up that the lane and the margin scans share in rxlane/training.py and the interpolator runs that they take from the phase_interp bench in rxlane/phase_runs.py. tests/test_floors.py reads every import and fails on one that points up a floor, on a script that imports another script, and on an import circle. When the code was moved into these floors, the lane at tt and the model at ss were run through `signoff sim` before and after the move, and every figure that they print, apart from the CPU time, was equal (41 lane figures and 44 model figures).
