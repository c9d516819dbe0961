# Rosebay-Droop

Rosebay-Droop is a supply-droop digitizer for an AI accelerator, built as an analog IP in SKY130. It is a second-order continuous-time delta-sigma modulator with an 8-level quantizer and a 3-bit thermometer output held for a whole clock period (NRZ). It converts a 4 MHz band at 128 MS/s (fast mode) or a 1 MHz band at 32 MS/s (slow mode), both at an oversampling ratio of 16, from a 1.8 V supply (1.62 to 1.98 V) over -20 to 110 °C, with a full scale of 0.8 V peak-to-peak differential.

## Design

```
            Rin            R2
 inp/inn --/\/--+--[ota1]--/\/--+--[ota2]--+--> 7 comparators --> retiming --> d0..d6
                |   C1 bank     |  C2 bank |    (ladder taps)       latches
                +----||---------+--||-/\/--+        ^ clk rise       |  clk fall
                ^   ^           ^      Rz  |                         |
              dac1  +---/\/\/---|----------+  Rres, crossed          |
                              dac2 <---------------------------------+
                              thermometer, NRZ, half a period late
```

Both integrators are active-RC. Each uses a fully differential three-stage amplifier with transconductance and capacitive feedback compensation (TCFC) and its own common-mode feedback. A series resistor Rs in the outer Miller path, sized to 1/gm of the stage it wraps, cancels the right-half-plane zero that otherwise sits near crossover ("A 18-mW, 20-MHz bandwidth, 12-bit continuous-time ΣΔ modulator using a power-efficient multi-stage amplifier", Section 3.1). DAC2 reaches the quantizer both through C2 and directly through Rz, which compensates the loop delay. A beta-multiplier bias with start-up feeds the amplifiers, and a V-to-I converter forces the bench reference across a res_high_po copy of the input resistors, so that the DAC unit current Iu = vref/Rref tracks them and the mean code equals vin/vref. The common-mode reference vcm = 0.9 V is Iu through 2.25·Rref, which a two-stage amplifier buffers, so that the quantizer's kickback and the ladder's decoupling capacitors cannot slow it down.

The second integrator is scaled for speed. R2 (4.00 kΩ) and Rz (4.50 kΩ) are a third of the plan's values and C2 (1.5625 pF) three times its value, which keeps c and moves the summing-node pole up. The capacitor bank's switches put about 0.55 pF (fast mode) on the node between C2 and Rz, whose charge comes through Rz but never reaches the summing node, so the direct step sees Rz·(1 + Cp/C2), 6.06 kΩ in fast mode and 5.35 kΩ in slow mode at tt. The DAC2 units are therefore 2.4·Iu rather than the 3·Iu of the loop table, which gives a2·τz = 1.23 in fast mode and 1.09 in slow mode, with a2 = 1.00 (both from the model's loop run at tt). The loop delay measured on the transistors, from the sampling edge to the end of OTA2's lag on the direct step, is about 0.62 T at tt.

A resistor Rres from each output of ota2 to the opposite summing node of ota1 closes a negative feedback loop around the two integrators and moves the NTF zeros from DC to ±j·ω0, with ω0² = 1/(Rres·R2·C1·C2). The zero sits at 0.58 of the band edge, 2.32 MHz in fast mode, and slow mode's four times larger capacitors put it at 0.58 MHz without a switch of its own. Each side is a res_high_po line 0.35 µm wide, drawn in `cells/resonator.spice` as five equal segments of 193 µm so that its distributed capacitance shows in simulation. It measures 965 kΩ at tt and carries about 140 fF, and it lags 18° at the zero in fast mode. The resonator leaves the loop a finite DC gain, which would read the mean code 1.3 % low, so the seven units of the reference resistor Rref and the vcm string are drawn 1.3 % longer than Rin.

Slow mode multiplies both integrating capacitors by four, halves OTA1's bias and switches Rs, Cm1 and Cm2 inside OTA1. OTA2 keeps its fast-mode bias, Rs, Cm1 and Cm2 in both modes, because its outputs deliver the same currents in both modes. The 3-bit trim scales both capacitors as C = Cnom·(0.64 + 0.09·code), with code 4 nominal. The IP has no logic.

Every block is a hand-written SPICE subcircuit on the kit's devices under `cells/`, with junction areas on every MOS. The levels above the leaf cells (`int1`, `int2`, `resonator`, `quantizer`, `rosebay_droop`) are plain subcircuit files, and the blocks that are not drawn carry estimated wire loads. ota1 is drawn by `layout/ota1.tcl`, a Magic script that places the kit's device generators and wires them by explicit coordinates, and every bench simulates its extracted netlist.

| cell | contents |
|---|---|
| ota1, ota2 | TCFC amplifiers with mode-switched Rs, Cm1, Cm2 and CMFB sense pins |
| capbank | MIM integrating capacitors with LVT mode and trim switches |
| comparator | StrongARM with paired signal and reference inputs, SR latch, retiming latch with mirror-image drivers of a complementary code line pair, and an output-pin buffer |
| clkbuf | clock buffers for the seven comparators |
| ladder | res_high_po threshold ladder fed by Iu, centred on vcm |
| dac1, dac2 | seven cascoded unit sinks each, with a switch cell (switch pair and driver, fed by both lines of its code pair) for every unit and PMOS return sources |
| bias | beta multiplier with start-up and mode-switched outputs |
| vtoi | V-to-I converter, Iu copies and the vcm buffer |

![ota1 as drawn](doc/ota1_layout.png)

The drawn ota1 is 172.3 by 73.2 µm (12,613 µm², from the GDS that `make layout` writes). Its input pair is one row of 18 fingers with end dummies, paired ABBAABBA so that both sides share a centroid. Rs and its mode switch sit near each end of the NMOS row, and Cm1 and Cm2 lie in a row above the PMOS devices.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| inp, inn | analog input | differential input, common mode 0.9 V, full scale ±vref, 20 kΩ differential load |
| vref | analog input | 0.400 V reference from outside, high impedance |
| clk | digital input | 128 MHz or 32 MHz, 50 % duty; the comparators sample on the rising edge |
| fast | digital input | 1 for 4 MHz at 128 MS/s, 0 for 1 MHz at 32 MS/s |
| trim0, trim1, trim2 | digital input | RC trim, code 4 nominal |
| d0 to d6 | digital output | thermometer code, changing after the falling edge and held for one period |

## Results

Every figure of the specification, its limit, its typical and worst values and the run that made it are in the datasheet, `doc/datasheet.rst`, taken from one full CI run of the present design. Items not met yet are listed in `signoff/pending`, which CI prints.

## Use

The tools are ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic, Netgen and KLayout, Python 3 with pytest and NumPy (and matplotlib for `make plots`, and KLayout's Python module `klayout` under `$PYTHON_EXE` for `make picture`), and `signoff`, the project's sign-off command, which is required. Only a run that ends in SIGNOFF PASS is signed off. Items not met yet are listed in `signoff/pending`, and a run with open items ends in SIGNOFF OPEN.

The target below runs the whole modulator converting in fast mode at the typical corner, and prints its mean codes, conversion errors, supply power, the model's gain against it, the output-current ratios and the replay difference. It draws ota1 first, since every bench simulates the extracted ota1. Each `dc_fast` run of the CI run of commit 5abf8c3 took 40 to 47 minutes on one core of a busy machine.

    make run

It exits non-zero while a row that it prints is missed, and the rows missed today are listed in `signoff/pending`.

The layout of ota1, built from its script into `build/layout/ota1.gds`, and the tests, the sign-off of every configuration in `signoff/` and the list of open items, as CI runs them:

    make test

`make test` runs three simulations at once for every four cores (`JOBS`, at least two), because each run slows down sharply when every core is busy, and the model's many short runs still need the slots.

The targets below are not part of CI.

| target | what it runs |
|---|---|
| `make layout` | the Magic script of ota1 |
| `make picture` | `doc/ota1_layout.png` from the built GDS, through KLayout's Python module (`$PYTHON_EXE`) |
| `make sine` | the whole modulator in fast mode at tt, ss_hot and ss_cold with a −6 dBFS tone in bin 17 of 2048 samples after a 64-cycle lead-in, compared with the model as described under Verification |
| `make sine-slow` | the same in slow mode at tt and ss_hot |
| `make crossed` | each block's shortest bench at the six crossed corners of `benches/extra.toml`, and `dc_slow` at ss_cold and ff_hot |
| `make untrimmed` | the fast-mode DC bench with trim code 4 at ff_hot and ss_hot |
| `make plots` | the model, `ota1_loop` and `dc_fast` at tt, then the datasheet's plots from them and from the tt sine runs (`doc/plots.py`, which needs matplotlib) |

## Verification

Each figure of the specification is printed by a plain ngspice deck under `benches/`, named after the figure's prefix in `signoff/rosebay_droop.limits.toml`, or by a command bench that runs such decks. `rosebay_droop/dc_codes.py` takes the mean of 96 codes for each input of the DC conversions, at the positive input after a wake-up lead-in (80 cycles in fast mode, 32 in slow mode) and at the negative input 32 cycles after the step. `ota1_loop` hands its `.noise` plot to `rosebay_droop/ota1_noise.py`, which sums every contribution inside OTA1 by hierarchy, so the estimate holds for the extracted netlist too. The loop benches close each integrator for DC through 1 GH inductors fed by sources that carry only the differential output, so the operating point exists with an unbalanced DAC code, the summing nodes stay at 0.9 V, and the inductors are open at the test frequencies.

The behavioural model is the command bench `model` (`rosebay_droop/model_bench.py`, with the block runs and their fits in `rosebay_droop/blocks.py`). At its corner and mismatch sample it runs four decks through the sign-off's header and netlist. `benches/model_loop.sp` takes the integrators' network values, the resonator's transadmittance at its zero (fitted as a conductance behind a one-pole lag), each amplifier's gain in place (fitted as a DC gain, a gain-bandwidth and a second pole) and the `.noise` density of the input resistors, OTA1, DAC1's sinks and return sources and the resonator over the band, in both modes. `benches/dac_match.sp` gives the current of each unit of DAC1 and DAC2, `benches/model_quantizer.sp` the threshold of each comparator, and `benches/dac_edges.sp` each DAC's switching delay after the falling clock edge for rising and for falling code bits and the charge that each transition carries, as a mean for each direction and an rms spread. `rosebay_droop/model.py` then integrates the continuous-time loop exactly between every clock and DAC edge, adds each transition's charge at its DAC's summing node with a spread drawn from a fixed seed, applies 5 ps rms of jitter to the DAC edges, and the SNDR is taken from an 8192-sample record with a −6 dBFS tone in bin 67. Every figure it prints is a model figure, and its noise densities are `.noise` estimates.

The bench `dac_edges` drives both DACs from the quantizer cell itself, with its clock buffer, the code lines' wire loads and the DACs' own references, under a sine that makes every unit change sides both ways. `rosebay_droop/dac_edges.py` times each unit's crossing of its two switch currents from the falling clock edge and integrates its differential current less an ideal step over 2 ns either side, in units of the unit current times the period. The rows `dac1_edge_skew` and `dac1_charge_rms` hold DAC1's figures at the four corners, and DAC2's are printed.

The DC conversions `dc_fast` and `dc_slow` are command benches (`rosebay_droop/conversion_bench.py`). Each runs the model's four block decks at its corner, then the whole modulator's DC conversion (`benches/dc_fast.sp` or `dc_slow.sp`) with the drain current of every output device of both amplifiers saved at the simulator's own time points, which a maximum step of 122 ps in fast mode keeps close enough to resolve the current peaks, and prints:

| figure | what it is |
|---|---|
| `error_pos_pct`, `error_neg_pct`, `power_mw`, `eld_ns` | the conversion's figures as before |
| `gain_model`, `gain_transistor`, `gain_error_pct` | the mean-code gain between −0.5 and +0.5 of full scale from the model with this corner's block figures and from the same transistor conversion (fast mode) |
| `ota1_current_ratio`, `ota2_current_ratio` | the peak net current of each amplifier's output devices over the measured cycles against its output stage's standing current, worse side (`rosebay_droop/output_current.py`) |
| `wake_up_cycles` | the clock cycles from the first edge after the operating point, with every set-reset latch set, until a DAC1 and a DAC2 unit current and both DACs' return currents hold within 0.1 % of their final values, vcm within 0.5 mV and every code is a valid thermometer code (`rosebay_droop/wake_up.py`); each figure is taken as its mean over each cycle, its final value as the mean over the last 32 cycles of the first window, and the bench fails if the wake-up outlasts the lead-in |
| `replay_rms_lsb` | the rms difference between OTA2's differential output at each sampling edge and the model's loop filter driven by the same codes and input, over each measured window after a least-squares fit of the model's initial states, an offset at each integrator and the input's gain (`rosebay_droop/replay.py`), and the same over each window alone as `replay_pos_lsb` and `replay_neg_lsb` |

The bench `wake_up` (`benches/wake_up.sp`, tt) runs the whole modulator in slow mode for 32 cycles from its operating point, raises `fast` at a falling clock edge where the clock changes to 128 MHz, and prints `mode_change_cycles`, the same wake-up figure counted from the first fast-mode edge (`rosebay_droop/wake_up.py`).

A white difference of 0.1 LSB rms at the quantizer adds 12 % to the shaped quantization noise, which costs the noiseless model 0.5 dB, so the project rows `replay_fast` and `replay_slow` hold the replay to 0.1 LSB. `make sine` and `make sine-slow` run the same command bench on the 2048-sample sine record at tt and ss_hot, and compare the transistor record with the noiseless model over eight tone phases of the same tone (`rosebay_droop/sine_comparison.py`). They print the record's SNDR, the model's mean, standard deviation, lowest and highest SNDR, the in-band floor of both in dBFS per bin below, around and above the resonator's notch (bins 5 to 32, 33 to 41 and 42 to 64 less the signal's lobe), and `model_confirmed`, which is 1 when the record's SNDR lies within the model's lowest to highest and each floor segment within 3 dB of the model's mean. They also print the model's SNDR with noise, jitter and mismatch at the locked rows' sigmas on the same tone (`model_noisy_sndr_db`) and the SNDR that the record needs, 54 dB plus that loss plus 1 dB (`record_needed_db`). The replay difference added at the model's quantizer (`replayed_sndr_db`) is a diagnostic only, since the replay's fit takes up most of what a wrong model makes. Harmonics are read above their local floor, or given as the floor with `hd2_above_floor` or `hd3_above_floor` at 0.

`signoff/ota1.toml` signs off the drawn ota1 alone: DRC, LVS, extraction and the locked `ota1_pm` row on a light deck of the same loop network (`benches/ota1_pm.sp`). The rest of that bench comes from the other cells' schematics as the deck's own subcircuits, and signoff notes those devices as in no layout. `signoff/rosebay_droop.toml` judges every row with the extracted ota1 and the other blocks as schematics.

Planted faults under `tests/faults/` must each fail a named item.

| fault | configuration | must fail |
|---|---|---|
| `ota1_rs_long`: Rs drawn 5.1 µm long instead of 0.51 µm, in the schematic and the layout script | ota1 | `spec:ota1_pm` |
| `ota1_rs_bridge`: a metal4 bar across Rs in the layout script alone | ota1 | `lvs:ota1` |
| `bias_no_startup`: the start-up pull-down gate tied to vss | rosebay_droop | `spec:bias_live` |
| `dac1_unit_wide`: the three devices of DAC1 unit 3 drawn 10 % wider | rosebay_droop | `spec:sndr_fast` |

The project's own review findings are in `doc/design_review.rst` and the design failures met on the way are in `doc/design_notes.rst`.

A clean-clone `.ci/run` of commit 5b54591 with an empty HOME, on an otherwise quiet 8-core machine, took 26 min 53 s of wall time and 116 min 29 s of user time and ended in SIGNOFF OPEN, with every figure as in the run of commit 5abf8c3 that the datasheet quotes. That machine ran about three times as fast as the one of the run of commit c8342ab (66 min 56 s and 296 min 34 s), whose circuit and benches are the same. Each bench's time and the earlier runs are in `doc/design_notes.rst` under CI time.
