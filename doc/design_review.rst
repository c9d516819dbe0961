Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification, the locked limits and the plan, and a second reading of the plan added two cases later. Rows R13 to R17 are cases that the first whole circuit, the crossed corners and the model showed, rows R18 to R28 come from a review of the built design and of the changed plan (resonator, slow-mode output current, one DC conversion per corner), rows R29 to R35 from a comparison of transistor sine records with the model, and R36 from the datasheet's statements. Each finding below has a failing case that was worked by hand or with a behavioural loop, a severity, the fix taken into the design, and the bench, row or fault that shows the fix holds. Rows marked pending are listed in ``signoff/pending`` until they are met.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow mode divides the amplifier bias by four. With Rs, Cm1 and Cm2 fixed, Rs·gm falls to 0.25 to 0.5, the right-half-plane zero returns, and the four times larger C1 raises the feedback factor from about 0.57 to 0.84. A fast-mode loop at 59° lands at 29° to 49° in slow mode.
     - high
     - Rs is switched in each amplifier so that it stays at 1/gm of the wrapped stage, and Cm1 and Cm2 are switched for the slow-mode feedback factor. Slow mode is a stability case of its own.
     - ``ota1_loop`` and ``ota2_loop`` rows ``ota1_pm_slow``, ``ota2_pm_slow``, ``ota1_cm_pm_slow``, ``ota2_cm_pm_slow`` at all four corners
   * - R2
     - The compensation assumed exactly half a period of loop delay. The retiming latch, the DAC driver and OTA2's closed-loop lag add about 0.09 T. At ff_hot with the RC product at 0.76 of nominal and trim code 4 the loop limit-cycles, and +0.5 of full scale reads 3.6 % of full scale low.
     - high
     - Rz and a2 are sized for the delay measured on the transistors. Each corner carries the trim code that a calibration picks for its RC product, and the benches drive the trim pins from it. The untrimmed extremes are a recorded make target.
     - ``dc_fast`` rows ``dc_fast_pos`` and ``dc_fast_neg`` at all corners, the project row ``loop_delay`` on ``dc_fast.eld_ns``, and ``make untrimmed``. OTA2's share of the delay is still far over its budget and is listed in ``signoff/pending``.
   * - R3
     - The Rs fault patched only the ota1 schematic. Once ota1 is drawn every bench simulates the extracted netlist, so the fault would no longer move ``pm_deg``.
     - high
     - One patch changes Rs in the schematic and, once ota1 is drawn, in its layout script, whose build reruns the script. The metal bridge across Rs stays a layout-only fault for LVS. The amplifier keeps 57° with Rs shorted, so the patch makes Rs ten times too long instead (see the design notes).
     - fault ``ota1_rs_long`` (schematic now, layout script pending with the drawn ota1)
   * - R4
     - With the CMFB sense inside the amplifier, a Tian probe at the output pins broke only the outer common-mode path, so the CMFB loop never crossed the probe.
     - medium
     - The sense inputs are pins (``senp``, ``senn``), joined to the outputs at the integrator level, and the loop benches place their probes between the amplifier outputs and everything they drive.
     - ``ota1_cm_pm``, ``ota1_cm_pm_slow``, ``ota2_cm_pm``, ``ota2_cm_pm_slow``
   * - R5
     - A seven-unit DAC never balances, so a static code leaves at least Iu unbalanced. With C1 blocking DC the amplifier outputs sit at the rails in the operating point, and the AC loop gain describes a saturated amplifier.
     - medium
     - A 1 GH inductor across each integrating capacitor branch in the loop benches fixes the operating point and is open at the test frequencies. The benches print the output common mode and differential voltage of the operating point.
     - ``ota1_loop``, ``ota2_loop``
   * - R6
     - A common-mode reference of vdd/2 put OTA2's summing node at 0.81 V at ss_cold and 0.99 V at ff_hot, outside the input range of 0.85 to 0.95 V.
     - medium
     - vcm is 0.9 V at every corner, made inside ``vtoi`` by Iu through 2.25·Rref, so it also tracks vref.
     - ``vtoi_loop`` (operating point), ``ota2_loop`` and ``dc_fast`` at ss_cold
   * - R7
     - The DAC1 unit rule of 300 µm² gave σ = 0.13 %, not 0.1 %, and its 32 to 36 µm length lies past the 20 µm end of the nfet_01v8 model bins.
     - medium
     - Unit σ ≤ 0.07 %, so W·L ≥ 1000 µm², drawn as a series stack of devices no longer than 20 µm, with separate instances and no ``m``.
     - ``sndr_fast`` and ``sndr_slow`` with mismatch samples (pending with the model)
   * - R8
     - The SNDR budget left out DAC1's PMOS return sources, DAC2 mismatch, 110 °C and the spread of SQNR over tone bins. Redone at ss_hot it gave a margin of 1.5 dB.
     - medium
     - Rin halved to 10 kΩ, DAC1 unit σ ≤ 0.07 %, OTA1 noise at −78 dB, budget taken at ss_hot for the worst of 20 runs. The resonator is kept in reserve for the 57 dB stretch row.
     - ``sndr_fast``, ``sndr_slow`` (pending with the model)
   * - R9
     - The CI budget left out the planted faults, which rerun their rows at every corner. It came to about 230 CPU minutes.
     - medium
     - A model sample is budgeted at 90 s and the faults are counted, about 165 CPU minutes, or 25 minutes on 8 cores. A bench that overruns is shortened by count, never by dropping a corner.
     - the CI wall time recorded in the README
   * - R10
     - The start-up row measures the time until the reference current is within 2 % of its own final value. If the start-up circuit fails, the core stays in its zero-current state, the final value is leakage, settle_us reads near zero and the row passes, while the other benches start from an operating point that can land on the live solution.
     - high
     - The ``startup`` bench also finds the live operating point of the same corner and prints the distance of the final current from it. A project row holds it to 5 % at every corner. With the start-up pull-down disabled, the core stayed dead at tt, ss_cold and ss_hot and the new figure read 100 %.
     - project row ``bias_live`` on ``startup.live_error_pct``, and the planted fault ``bias_no_startup``
   * - R11
     - The outer thresholds are ±3 LSB (±429 mV differential). With a separate signal pair and reference pair, each with its own tail, both pairs see 429 mV at the outer trip point, are fully steered and have almost no gain, so a small tail mismatch moves the threshold by a large part of an LSB. A ramp that ends at ±3 LSB cannot show it, and the centre comparator alone passes.
     - high
     - Each comparator pairs inp with refp and inn with refn, so both pairs are near balance at the comparator's own threshold. The comparator bench measures the centre and the ±3 LSB comparators with ramps centred on their own thresholds. In the comparator bench at tt without mismatch, a 1 % wider tail moved the +3 LSB threshold by 0.066 LSB with separate signal and reference pairs, and left it unchanged with the pairs as built.
     - ``comp_offset_sigma`` and the project rows ``comp_offset_top_sigma`` and ``comp_offset_bottom_sigma``
   * - R12
     - The trim and mode switches of the capacitor banks sit at 0.9 V. A regular-Vt transmission gate there measured 34 kΩ at ss_cold and 1.62 V (plain ngspice run of the gate alone), which puts a pole inside the loop bandwidth.
     - medium
     - Every capacitor-bank switch is an LVT transmission gate sized with its branch capacitance. The bank measured 81 Ω in series with 0.80 pF at code 4 in fast mode at ss_cold (the same kind of run).
     - ``ota1_loop``, ``ota2_loop`` and ``dc_fast`` at ss_cold
   * - R13
     - OTA2's closed-loop lag on the direct step came to 0.17 T at tt (``direct_step``, first circuit) against the 0.05 T that the loop compensation assumes, because its loop crossed at 109 to 124 MHz. The DC rows cannot see this. A behavioural loop with a first-order lag on the quantizer input gave 59.1 dB at 0.2 T and 53.0 dB at 0.28 T.
     - high
     - R2 and Rz are a third of their first values and C2 and the DAC2 units three times theirs, which keeps every coefficient, and OTA2's loop now crosses at 235 to 290 MHz. The lag fell to 0.085 to 0.111 T, still over the budget after three attempts. Rz and a2 were set for α = 0.60, the nearest row of the loop table to the measured 0.62, and the DAC2 units later went to 2.4 Iu (R17).
     - project rows ``direct_lag`` and ``direct_lag_slow`` (pending), ``make sine``
   * - R14
     - CI took 59 minutes and 357 CPU minutes on an 8-core machine, with the comparator bench at 77 % of the time. A two-core machine would pass the 120-minute cut before the layout and the model were added.
     - high
     - The comparator bench loads its code lines with the DAC switch cells alone and ramps in 32 steps (later 16), the loop benches loop one Tian block over their cases, and the drawn ota1 is judged with a light deck of its one row. The DC benches keep their locked counts and their cost. Later the comparator ramp went to 16 steps, the direct-step bench to a 25 ps step, and CI to half as many simulations as cores at once.
     - the CI times recorded in the README
   * - R15
     - At ss, 1.62 V and 110 °C with low res and cap, the OTA1 loop bench found an operating point with the outputs at 7.5 mV, because its DC inductors tied the summing nodes to the outputs. The stability figures at that corner described a dead amplifier.
     - medium
     - The loop benches close each integrator for DC through sources that carry only the differential output, so the summing nodes stay at 0.9 V. The same change gave ``direct_step`` its operating point at ss_hot and ff_hot.
     - ``ota1_loop``, ``ota2_loop``, ``direct_step``, ``make crossed``
   * - R16
     - At the same crossed corner the beta multiplier gives 17.5 µA against 9.9 µA at tt, every gm of OTA1's common-mode loop rises, and its phase margin fell to 34.9° against 45°.
     - high
     - The tail had left saturation there, so the summing-node common mode reached the first stage through it. OTA1's NMOS mirrors now run at half the current density, the CMFB drives a third of the first-stage load, and the sense bypass is 256 fF, for 49.4° at that corner and 59.5° or more at the locked corners.
     - ``ota1_cm_pm`` at four corners, ``make crossed``
   * - R17
     - The C2 bank's switches sit on the node between C2 and Rz, and their capacitance (about 0.55 pF in fast mode and 1.2 pF in slow mode at tt) takes charge through Rz that never reaches the summing node. The direct step sees 1.35·Rz in fast mode and 1.19·Rz in slow mode, so a2·τz was 1.54 with DAC2 units of 3 Iu, and the model gave 51.5 dB SNDR at tt in fast mode.
     - high
     - The DAC2 units are 2.4 Iu, for a2·τz of 1.23 in fast mode and 1.09 in slow mode and a2 of 1.00. A shorter Rz would have done the same but raised OTA2's feedback factor at high frequency (40° at tt).
     - rows ``sndr_fast`` and ``sndr_slow`` (model), ``direct_step`` step height, ``ota2_loop``
   * - R18
     - The model was compared with the transistor sine records with its noise and jitter on, while the transistors are noiseless. Without noise the model's floor sat 0.5 dB (fast) and about 4 dB (slow) below the transistors', so the slow-mode SNDR rows could read 3.5 dB high.
     - high
     - ``dc_fast`` and ``dc_slow`` replay the transistor codes and input through the model's loop filter and print the rms difference at OTA2's output, held by the project rows ``replay_fast`` and ``replay_slow`` to 0.1 LSB, which costs the noiseless model 0.5 dB. The sine records are compared with the noiseless model on the same record and over eight tone phases, and their replay difference is injected at the model's quantizer. Slow mode now holds (0.041 LSB at tt). Fast mode reads 0.156 LSB at tt and is pending.
     - ``replay_fast`` (pending), ``replay_slow``, ``make sine`` and ``make sine-slow`` (pending)
   * - R19
     - Slow mode divided every amplifier stage's bias by four while the outputs deliver the same resistor, DAC and sense currents, so OTA2's output stage (75 µA a side) slewed.
     - high
     - The benches print each amplifier's peak output current over its standing current, and the rule holds it at 0.5. OTA2 keeps its fast-mode bias and compensation in both modes, and OTA1 runs at half its fast bias in slow mode. Slow mode then matches the model (R18), but OTA2 reads 1.01 (fast) and 0.90 (slow) at tt and OTA1 0.60 at ss_cold in fast mode, from capacitive peaks after each clock edge that the plan's estimate left out.
     - ``ota1_current_ratio``, ``ota2_current_ratio``, ``ota2_current_ratio_slow`` (pending), ``ota1_current_ratio_slow``, ``direct_step`` with four units each way
   * - R20
     - ``spectrum.py`` reports a harmonic as the sum of its lobe bins, which in a shaped floor is mostly noise, so a record with no distortion reads HD3 near −61 dBc.
     - medium
     - A harmonic is read as its power above the local floor, or given as the floor with a flag when it does not stand above it.
     - pytest, with a shaped-noise record with and without a known third harmonic
   * - R21
     - The model samples noise from 1 to 4 MHz (0.25 to 1 MHz slow), so flicker below never reaches it, and DAC1's return sources (104 µm² per Iu) make DAC1 twice the input resistors' noise.
     - medium
     - Noise on a log grid from 10 kHz to the band edge, and return sources sized for DAC1 within √2 of the resistors.
     - planned with the CI and bench work that follows (pending)
   * - R22
     - Rising and falling codes reach the DAC switches through different numbers of stages, some 40 to 80 ps apart by estimate, an error that the loop does not shape and the model applies as one delay.
     - medium
     - Separate rising and falling delays measured and applied in the model, and the stages equalized within 10 ps (R29).
     - ``dac_edges``, ``model``
   * - R23
     - ``comparator.sp`` keeps the first-cut Rz, C2 and DAC2 units, and ``model_quantizer.sp`` loads the V-to-I outputs with 10 kΩ and feeds the DAC switches from bench sources.
     - medium
     - The design's values and the real DAC cells in both benches.
     - planned with the CI and bench work that follows (pending)
   * - R24
     - The model fits both modes' amplifiers at the same frequencies and never checks its OTA2 lag against ``direct_step``.
     - medium
     - Fits at frequencies that scale with each mode's clock, and the model's direct-step lag against ``direct_step`` in both modes. OTA2 now has the same bias and compensation in both modes, so its fit is the same in both (738 and 729 MHz at tt). A change of OTA2's fitted gain-bandwidth by a factor of two moved the tt replay difference by less than 0.02 LSB.
     - ``model``, ``replay_fast``, ``replay_slow``. The fits still run on one decade grid for both modes, and the model's direct-step lag is not compared with ``direct_step`` (pending).
   * - R25
     - The plan sized the resonator for res_xhigh_po. In res_high_po 480 squares give 152 kΩ and fail both DC rows, and at Rin's width the line's own capacitance cancels most of its gain and loads OTA1's summing node.
     - high
     - Rres is five res_high_po segments 0.35 µm wide and 193 µm long a side, 965 kΩ and about 140 fF, which puts the NTF zero at 0.58 of the band edge in both modes. The loop benches carry it, the model measures its transadmittance at the zero in both modes, and Rref is 1.3 % long for the finite DC gain. ``ota1_ugf`` reads 194.6 MHz at ss_hot.
     - ``ota1_loop``, ``ota2_loop``, ``direct_step``, ``dc_fast`` (errors and gain), ``model``
   * - R26
     - The plan's CI budget summed to 180 CPU-minutes where the run folders give 219 for the same items.
     - medium
     - The model runs no transistor conversion of its own and ``dc_fast`` converts once a corner for both. The other cuts (operating points without gmin stepping, KLU, transients that stop once decided) follow.
     - the CI user time in the README; ``ci_cpu_time`` (pending)
   * - R27
     - Neither slow-mode route of the plan met the output-current rule as first written.
     - medium
     - As R19. OTA2 at its fast-mode bias in both modes needs no switch in the signal path and costs 2.7 mW in slow mode (4.67 against 1.99 mW at tt).
     - as R19
   * - R28
     - A DAC2 unit that changes with mode would be measured in one mode only.
     - low
     - No unit changes with mode in the chosen design, so ``dac_match`` and the model's DAC deck measure the one set that both modes use.
     - ``dac_match``, ``model``
   * - R29
     - At ss_hot in fast mode the noiseless transistor sine record (−6 dBFS, bin 17 of 2048) gave 55.7 dB against 59.0 to 65.3 dB from the noiseless model over eight tone phases, with a flat in-band floor and HD2 near −65 dBc: an unshaped error at the input. A DAC1 unit changed sides 402 ps after the falling clock edge for a rising code bit and 344 ps for a falling one, because a rising bit crossed two stages more through the retiming latch and the switch driver, and the model took one delay for both.
     - high
     - The retiming latch drives a complementary pair of code lines from two mirror-image clocked inverters, and the switch cells raise each gate from the falling line of the pair, so both directions pass the same stages. The output pins hang on their own inverters, because a pin load on one line of the pair skews it by about 2 ps a femtofarad. The model takes a delay for each direction and a charge for each transition from ``dac_edges`` at its corner, for both DACs.
     - ``dac_edges`` rows ``dac1_edge_skew`` (at most 10 ps) and ``dac1_charge_rms`` (at most 0.003 of a unit charge) at four corners; ``model``; the transistor sine records of ``make sine`` and ``make sine-slow`` (``sine_records``, pending)
   * - R30
     - The benches measured before the bias had settled. The operating point left the set-reset latches balanced at mid-rail, and the first clock edges kicked DAC2's unit and return-source gates (time constants of about 100 and 300 ns) and vcm (about 1 µs behind the string and the ladder), so the first DC window read the replay at 0.213 LSB against 0.059 for the second.
     - high
     - The conversion benches hold the latches decided in the operating point and begin measuring after a lead-in longer than the measured wake-up. DAC2's reference diode is a whole unit at 2.4 Iu, its return sources are drawn at half length on a 2 Iu diode, and a two-stage buffer drives vcm from the reference string.
     - ``dc_fast`` and ``dc_slow`` print the wake-up cycles, rows ``wake_up_fast``, ``wake_up_slow``; ``wake_up`` after a change from slow to fast mode, row ``wake_up_mode``
   * - R31
     - The DC replay fits initial states, a DC term at each integrator and the input's gain over each window, which absorbs most of what a wrong model makes: a loop without the resonator replays at 0.044 LSB while it costs 3.4 dB.
     - high
     - The replay stays a diagnostic. The model is judged on the transistor sine records, whose SNDR must lie within the noiseless model's spread over eight tone phases and whose floor must lie within 3 dB of the model's mean in each of three band segments.
     - ``make sine``, ``make sine-slow`` (``sine_records``, pending); pytest with a loop that lacks the resonator
   * - R32
     - The replay's tests passed with the replay shifted by one edge, the DAC delay ignored, the tone's sine and cosine swapped or the gain column dropped, and five tests could never fail.
     - medium
     - The tests build the transistor side from a closed loop of the model itself with a known error and fail on each of those slips.
     - pytest
   * - R33
     - The output currents were read at the solver's own points, up to 488 ps apart in fast mode, while the peaks last a few hundred picoseconds.
     - medium
     - The fast-mode conversion runs with a 122 ps maximum step, which reads the peaks within 2 % of finer steps at tt, and the currents are read over the measured cycles only. Slow mode's own steps already resolve them.
     - ``dc_fast``, ``dc_slow`` output-current rows
   * - R34
     - The README and datasheet described an older design than the one CI ran, with figures from several runs.
     - medium
     - The datasheet holds one results table, taken from one full CI run of the present design and named in its caption, with the transistor sine records beside the model's SNDR rows. The README points to it.
     - the datasheet against the CI run it names
   * - R35
     - Slow mode keeps OTA2 at its fast-mode bias, Rs, Cm1 and Cm2, which the mode pin's description does not cover, and slow-mode power rose from 1.99 to 4.67 mW.
     - medium
     - Impedance scaling of the second integrator in slow mode (R2, Rz and the sense resistors four times longer, DAC2 a quarter) so that OTA2's loads and bias fall by four together.
     - planned with the slow-mode work that follows; ``dc_slow`` power and output currents
   * - R36
     - The datasheet's wake-up and start-up rows read as power-up figures, though their runs start settled, and the Trim section omitted temperature.
     - medium
     - Each row names its start, and the datasheet states the power-up and temperature cases.
     - the datasheet
