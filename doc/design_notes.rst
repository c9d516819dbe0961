Design notes
============

Each entry is a design failure met while the design was built, with its cause and the fix taken. Every figure comes from a run at the corner named, either the bench named in the entry (``signoff sim``) or, where the entry says so, a scratch deck that is not kept. Figures are from schematics unless the entry names the extracted ota1 or the model.

Devices
-------

Regular-Vt PMOS at analog current densities
   In scratch device decks at tt, pfet_01v8 at L ≥ 0.5 µm gave about 3.5 µA at 1 V source-gate voltage for W = 10 µm, and its threshold sits near 1.2 to 1.35 V at analog densities. Every analog PMOS in the IP is pfet_01v8_lvt.

Long narrow NMOS at the slow corner
   An nfet_01v8 of W = 0.42 µm and L = 20 µm stopped ngspice at ss in the bias cell's scratch deck with a negative channel-length modulation parameter. The bias cell uses W = 0.5 µm and L = 16 µm instead.

Capacitor banks
---------------

Transmission gates at mid-rail
   In a scratch deck of the gate alone, a regular-Vt transmission gate (10/0.15 and 20/0.15) measured 34 kΩ at 0.9 V at ss_cold and 1.62 V, because both devices are near threshold there. The bank's switches are LVT gates sized with their branch capacitance, and a scratch AC deck of the bank measured 81 Ω in series with 0.80 pF at code 4 at ss_cold.

Amplifiers
----------

Rs too large
   In ``ota1_loop``, with Rs at the first estimate, the Rs·Cm1 zero held the loop gain near 0 dB from 0.5 to 2 GHz, and at ss_cold it crossed again at 1.48 GHz with 36° of margin. Rs was cut to about 340 Ω in fast mode and 570 Ω in slow mode.

Slow common-mode sense
   The 20 kΩ sense resistors with the CMFB pair's gate capacitance put a pole near 400 MHz in the common-mode loop, for 47° of margin in ``ota1_loop``. A 128 fF MIM capacitor across each sense resistor raised it to 55° to 65°.

Output common-mode offset
   A drain-voltage difference in the tail mirror put the output common mode 37 mV off vcm in the operating point of ``ota1_loop``. Giving the CMFB two thirds of the first-stage load cut it to 13 to 31 mV. The common-mode margin fix below returned the CMFB to one third of the load, with the fixed part 15 % wider than two thirds so that the CMFB pair sits near balance, and the offset is now −17 to +28 mV over the four corners and the six crossed ones (``ota1_loop``, extracted ota1).

Second operating point in the loop benches
   The 1 GH inductors tie the summing-node common mode to the output common mode at DC, so the loop benches had a second solution with the input pair off, the first-stage output at vdd and the outputs near 0 V, which ``op`` found at ss_cold and ff_hot. The fixed third of the first-stage load kept lifting the first-stage output even after the CMFB had shut its own part off. A copy of the CMFB balancing branch against a 17.5 µA sink now drives a node that pulls both first-stage outputs down only when more than 70 % of the CMFB tail flows to that side. In normal operation the node sits below 0.16 V and the pull-downs are off, and both loop benches find the live state at every corner without ``.nodeset`` on the amplifiers.

Start-up sense tied to a threshold
   A first version of that pull-down sensed the output common mode with an NMOS threshold. It tripped too low at ss_hot and left a third false state with the output common mode at 0.59 V and the tail collapsed. The ratio sense above replaced it.

Quantizer clock level in the loop benches
   Holding the quantizer clock high left the middle comparator metastable at the balanced operating point, so the loop benches hold it low.

Floating comparator nodes in the operating point
   Newton stalled on the comparators' floating tail nodes in the OTA2 loop bench. ``.option rshunt=1e12`` fixes it without a visible change in the figures.

OTA2 margin with the real loads
   With the real DAC2 and quantizer as loads, ota2 had 48.2° at ff_hot in ``ota2_loop``. A longer fast-mode Rs and a smaller Cm2 lifted it to 62° or more at every corner.

OTA1 common-mode margin at low res
   At ss, 1.62 V and 110 °C with low res and cap, ``ota1_loop`` gave a common-mode phase margin of 34.9° on the extracted ota1, against 45°. The beta multiplier gives 17.5 µA there against 9.9 µA at tt, and with that current the 300 µA tail left saturation (0.254 V across it against a saturation voltage of 0.29 V). Above a few MHz the summing nodes follow the output common mode through C1, and the tail then passed that common mode into the first-stage outputs against the CMFB. In a scratch deck of the schematic at that corner, holding the summing-node common mode with a capacitor lifted the margin from 41.5° to 53°, and a CMFB of one sense-diode unit fell to 20.9°, so the second path was the cause. A capacitor on the cmfb node made it worse (1 pF, 37.7° less), and a CMFB of two units with nothing else gained only 3° once extracted (37.9°). The NMOS mirrors of ota1 now run at 2.5 µA/µm (tail 120/1 µm), which keeps the tail saturated, the CMFB drives a third of the load, and the sense bypass is 256 fF. The margin is now 49.4° at that corner and 59.5° or more at the four locked corners (``ota1_loop``, extracted ota1).

Rs shorted keeps its margin
   With Rs shorted, ota1 kept 57.4° to 64.3° of phase margin at the four corners (``ota1_loop``, ``pm_rs_shorted_deg``), above the 50° limit, so the planted fault moves Rs towards open instead. Rs lifted off the output left its node with no DC path, and Rs drawn 500 µm long (about 115 kΩ) left the faulted loop bench without an operating point at ff_hot, where ngspice's fallback to a transient operating point never ended. A run that does not finish is no catch, so the fault is Rs drawn ten times too long (5 µm for 0.5 µm, about 1.4 kΩ). It took ``pm_deg`` to 46° at tt and 7.7° at ss_cold, and the faulted bench completed at every corner.

Operating point of the OTA1 loop bench
   The bench first shorted Rs with a 1 mΩ resistor for ``pm_rs_gain_deg``, and Newton found no operating point at ff_hot in a faulted copy. A 1 Ω short then failed the same way at ss_hot in the clean design. Rs carries no DC current, so the bench now shorts it with a 1 µF capacitor, which leaves the DC matrix untouched and is 0.16 Ω at the 1 MHz start of the sweep. Even then the faulted copy's first operating point failed at ff_hot. Nodesets at the common mode fixed the faulted copy but broke the clean one there, and more gmin or source steps helped neither. With ``.option gmin=1e-15`` both reach their operating points at all four corners and the clean figures are unchanged.

Two-stage OTA2
   A two-stage Miller version of ota2, tried for a faster direct path, found no operating point at tt in a scratch deck and was dropped.

Output current in slow mode
   The first cut divided the bias of both amplifiers by four in slow mode, while their outputs deliver the same resistor, DAC and sense currents in both modes. A scratch copy of ``dc_slow`` that saved the drain currents of the output devices at every time point (tt, extracted ota1, 96 measured cycles at each input) gave OTA2 a peak of 236 µA against a standing current of 88 µA a side, and OTA1 55 µA against 88 µA. A 256-cycle sine record in slow mode gave ratios of 2.63 for OTA2 and 0.68 for OTA1, and the same copy of ``dc_fast`` gave 0.85 and 0.20. OTA2's peaks fall just after the clock edges, where the quantizer samples and DAC2 switches.

   OTA2 now keeps its fast-mode bias and its fast-mode Rs, Cm1 and Cm2 in both modes, with its mode pin tied high in int2. OTA1 runs at half its fast bias in slow mode. Slow-mode supply power at tt rose from 1.99 to 4.67 mW (``dc_slow``), and the DC errors there are 0.099 % and 0.050 % of full scale. OTA2's lag on the one-unit direct step in slow mode fell from 0.083 T to 0.022 T at tt.

   .. list-table:: Peak output current over standing current
      :header-rows: 1

      * - Run
        - Amplifier and mode
        - Before
        - After
      * - DC copy, tt
        - OTA1 slow
        - 0.62
        - 0.33
      * - DC copy, tt
        - OTA2 slow
        - 2.68
        - 0.85
      * - DC copy, tt
        - OTA1 and OTA2 fast
        - 0.20 and 0.85
        - not rerun
      * - ``direct_step``, tt
        - OTA2 fast and slow
        - 0.95 and 1.96
        - 0.95 and 0.73
      * - ``direct_step``, ss_cold
        - OTA2 fast and slow
        - not run
        - 1.49 and 1.26
      * - ``direct_step``, ss_hot
        - OTA2 fast and slow
        - not run
        - 0.95 and 0.78
      * - ``direct_step``, ff_hot
        - OTA2 fast and slow
        - not run
        - 0.51 and 0.50

   ``direct_step`` steps DAC2 by four units in each direction. Its runs are schematics with ota1 extracted. OTA2 misses the limit of 0.5 in both modes, fast mode included, at every corner but ff_hot, where it sits at the limit. OTA1's slow-mode ratio has been measured at tt only.

OTA2's output stage against its peaks
   OTA2's fast-mode ratio of 0.85 at tt in the DC copy above comes from two kinds of peak. About 0.3 ns after the rising clock edge the seven comparators' clocked tails turn their input pairs on, and the gates draw charge from OTA2's outputs, mostly common mode. About 0.3 ns after the falling edge DAC2's direct step through Rz charges the output node and its load. ``direct_step`` stops its clock before the step, so it sees only the second kind, and ``dc_fast`` sees both. Three attempts followed, each judged first at tt and ss_cold. None brought ``dc_fast`` to 0.5 at ss_cold within 2.5 mW more at tt, so the cells stay as they were.

   The first attempt tripled the output stage, with xm10 at 90 µm (12 times the second stage) and xm9 at 51 µm, for about 1 mA a side at tt. The four-unit step met the rule in ``direct_step``, but the differential loop kept only 50.0° at ss_hot, and in ``dc_fast`` at tt the largest peak grew from about 290 to 433 µA, just after the rising edge. The larger output stage answers the same kick harder, so the peak grows with the standing current, at about half its rate. The second attempt kept xm10 and cut xm9 to 34 µm, close to the current density of the second-stage mirror, which gave most of the margin back (Cm1 at 16 µm instead gave back only 3.9° at ss_hot), but ``dc_fast`` at ss_cold read 0.61. The comparators' kick drew 70 fC and 41 fC on average from the two outputs at each rising edge there, with a common-mode peak of 180 µA, and the peaks after the falling edge alone reached 274 µA (0.43). The third attempt added a 35 fF MIM capacitor from ck to each quantizer input, on top of the second, to return the kick charge on the same edge. The net charge per edge fell to about 10 fC at tt, but the capacitor's edge leads the kick by about 0.2 ns and its falling edge has no kick of the same size to cancel, so OTA2 answered each half on its own and the peaks stayed. In a scratch deck of the clock buffer and seven comparators, the two capacitors also delayed ck's rising edge by 46 ps at tt and 70 ps at ss_cold.

   .. list-table:: OTA2 output-current attempts, fast mode unless named (schematics with ota1 extracted)
      :header-rows: 1

      * - Figure
        - Design as kept
        - 1, output stage ×3
        - 2, as 1 with xm9 at 34 µm
        - 3, as 2 with ck capacitors
      * - ``direct_step`` ratio, tt, fast and slow
        - 0.95 and 0.73
        - 0.30 and 0.23
        - 0.32 and 0.24
        - not run
      * - ``direct_step`` ratio, ss_cold, fast and slow
        - 1.49 and 1.26
        - 0.45 and 0.38
        - 0.47 and 0.40
        - not run
      * - ``dc_fast`` ratio, tt
        - 0.85 (DC copy)
        - 0.42
        - not run
        - 0.46
      * - ``dc_fast`` ratio, ss_cold
        - 1.18
        - stopped unfinished
        - 0.61
        - 0.59
      * - ``ota2_loop`` differential margin, fast mode, tt, ss_cold, ss_hot and ff_hot
        - 75.3°, 70.0°, 70.1° and 72.0°
        - 63.5°, 52.6°, 50.0° and 65.1°
        - 58.3° at ss_cold and 56.2° at ss_hot, tt and ff_hot not run
        - not run
      * - ``ota2_loop`` lowest slow-mode and common-mode margins
        - 67.1° and 71.9° (ff_hot)
        - 63.0° and 66.2° (ff_hot)
        - 70.8° and 71.6° (ss_hot), tt and ff_hot not run
        - not run
      * - direct lag, tt and ss_cold
        - 0.082 and 0.107 T
        - 0.092 and 0.115 T
        - 0.089 and 0.109 T
        - not run
      * - supply power at tt
        - 6.33 mW
        - 8.82 mW
        - not run
        - 8.71 mW

   In ``dc_fast`` the DC errors stayed within 0.25 % of full scale at tt and 0.64 % at ss_cold, and the loop delay within 0.29 to 0.44 ns. The replay difference read 0.17 and 0.14 LSB at tt and 0.12 and 0.21 LSB at ss_cold, against 0.18 LSB at ss_cold on the design as kept. Slow-mode power was not measured for any attempt. OTA1's ratio at ss_cold read 0.60 in the second attempt and 0.50 in the third, against 0.48 on the design as kept, so the second attempt also raised OTA1's peak there, from 100 to 126 µA. A lower peak needs the kick itself made smaller or slower, for instance a tail that turns on over about 1 ns, which the decision time allows (0.62 ns at ss_hot against 2.5 ns), or a compensating edge shaped like the kick. Either must be checked against the comparator offset rows.

Quantizer
---------

Comparator hysteresis
   With the SR latch hung directly on the StrongARM outputs, the comparator bench showed ±13.5 mV of hysteresis, because the latch loaded the two outputs differently according to its stored state. Inverters now buffer both outputs into a NOR latch, and the hysteresis is below the 1 mV step of the bench.

Kickback on the ladder taps
   With only gate capacitance on the taps, each clocked tail pulled its tap down by about 300 mV, and the ±3 LSB comparators decided wrongly. A 2 pF MIM capacitor on each tap reduced the kick to about 10 mV. The remaining kick leaves about ±0.1 LSB of systematic offset on the outer comparators at tt.

Slow path from the clock to the code lines
   ckb came three stages behind clk, and the retiming latch's hold node drove the code line through a 1/2 µm inverter that took about 230 ps into its 40 fF at ss_cold. From the falling clock edge to a DAC1 unit changing sides took 0.87 ns at ss_cold and 0.84 ns at ss_hot, against 0.78 ns for the whole delay after the falling edge. ckb now comes from the clock pin through one inverter, and a clocked inverter drives the code line directly. The same delay is now 0.43 ns at ss_cold and 0.40 ns at ss_hot (dc_fast).

Faster ck chain moved the outer thresholds
   A stronger ck chain moved the +3 LSB offset at tt from 0.131 to 0.100 LSB and lengthened the decision from 0.43 to 0.45 ns, through the edge rate at the input pairs. Only ckb was made faster.

Code-line load in the comparator bench
   The comparator bench first loaded each code line with a 20 fF estimate. It now carries the real DAC1 and DAC2 driver inputs and 40 fF for the wire and the output load, as in the modulator. The offsets did not move, and the decision time at tt rose from 0.46 to 0.53 ns.

Ramp span of the comparator bench
   With the real code-line load, sample 7 at ss_cold moved the +3 LSB comparator's trip outside the bench's ramp of ±0.5 LSB, and the run gave no value, which failed all three offset rows in a CI run. The ramp now spans ±1 LSB over the same 64 cycles, so a step is 4.5 mV (0.031 LSB). All 30 samples at ss_cold then tripped, with sigmas of 0.098, 0.143 and 0.138 LSB for the centre, +3 LSB and −3 LSB comparators.

Two-pass ramp
   A coarse ramp followed by a fine one in a second run failed, because the decoupled ladder taps need about ten cycles to settle after each restart, and starting them from the first run's values left them about 2 mV off. The comparator bench uses a single ramp.

Bench time step
   A ramp simulated with a 200 ps maximum step gave random decisions, and 100 ps moved the trip point by one 1 mV step. The comparator bench uses 50 ps.

References and DACs
-------------------

Start-up latch
   In the first start-up circuit, leakage through the sense PMOS lifted its output during the supply ramp before the inverter could act, so the latch settled off and the core stayed at zero current at tt. A strong LVT pull-up and a weak pull-down in the inverter, and MIM capacitors that hold the sense node low and make the latch follow the supply, fixed it.

Zero-current state in the DAC bias
   The PMOS return-source bias was made through a cascode whose gate bias came from that same PMOS, so the DAC bias had a zero-current state and the operating point needed gmin stepping. The return-source bias branch now comes straight from iref. The return sources then give 0.5 % (DAC1) and 1.3 % (DAC2) more than the sinks take, which is common-mode current only.

Make-before-break lost with sharp code edges
   The first DAC drivers relied on a weak falling edge of the switch gate. With the sharper code edges both switch gates fell to 0.11 V at once at ss_cold, so the unit current had no path. Each gate's pull-down now runs in series with a device gated by the other switch gate, so a gate falls only after the other has risen, and the higher gate stays above 1.45 V at every corner.

V-to-I copies at the ladder input
   The ladder's input sits at 1.12 V, and the first current copies lost 1.8 % there at ss_hot. Longer mirrors and wider cascodes hold every copy within 0.5 % from 0.6 to 1.15 V.

Start-up bench loads
   The start-up bench first loaded the bias outputs with lone diodes, which lack the mirror gates that hang on each amplifier's bias node. It now ramps the bias cell with both amplifiers and the V-to-I converter with its DACs and ladder. The rows still hold at every corner, and the planted start-up fault still reads 100 % at tt, ss_cold and ss_hot.

V-to-I loop margin
   With a 1 pF compensation capacitor the V-to-I loop had 46.7° of phase margin. It uses 2 pF.

Bias kicked at wake-up
   The whole modulator's operating point has no clock, so its loop is open at DC and both integrators sit at their rails. In a scratch copy of ``dc_fast`` at tt with the latches set (schematic with the extracted ota1, +0.25 of full scale, 256 cycles), out1 and out2 started within 20 mV of the rails, OTA2's summing nodes at 1.67 V and 0.11 V, the DAC2 units on the low side with their cascodes and sinks in triode, and the positive return source with 0.13 V across it. Once the clock ran, the loop left the rails within about 16 cycles. The units that came out of triode returned their gate charge to the unit gate, which rose by 32 mV in the first cycle and carried the DAC2 units 19 % high. The return source's drain fell by 0.77 V over the same cycles and pulled pb down by 10 mV, 5.7 % more return current, and the cascode bias rose by 0.35 V. DAC1's summing nodes stay near the input common mode through Rin, so DAC1 moved by 0.07 % at most, in the first cycle.

   With 11 pF of return-source gates on pb, the return currents then took 184 cycles to come within 0.1 % of their mean over the last 32 cycles of the run, and the unit currents 65 cycles. vcm had a second cause, described in the next entry. In a scratch bias deck (the bias cell, the V-to-I converter, both DACs with their outputs held at 0.9 V and the quantizer with its clock stopped), a 20 fC charge step on each node measured the time constants below, as the time to recover to 1/e and to a tenth of the step (schematic).

   .. list-table:: Recovery after a 20 fC step (scratch bias deck)
      :header-rows: 1

      * - Node
        - Before, tt
        - After, tt
        - After, ss_cold
        - After, ss_hot
        - After, ff_hot
      * - DAC2 pb
        - 351 and 889 ns
        - 44 and 102 ns
        - 39 and 89 ns
        - 54 and 124 ns
        - 52 and 126 ns
      * - DAC2 unit gate
        - 103 and 238 ns
        - 47 and 106 ns
        - 43 and 98 ns
        - 60 and 137 ns
        - 54 and 122 ns
      * - vcm, first buffer
        - 17 and 349 ns
        - 11 and 28 ns
        - 11 and 28 ns
        - 15 and 40 ns
        - 9 and 28 ns

   An AC impedance run of the same deck at tt gave the same picture: pb 321 ns behind 31 kΩ before and 42 ns behind 16 kΩ after, the unit gate 101 ns behind 30 kΩ before and 45 ns behind 12 kΩ after, and vcm 1.03 µs behind 79 kΩ before and 200 Ω at low frequency with the first buffer of the next entry. DAC1's pb (286 ns) and unit gate (1.6 µs, about 55 pF of unit sinks) are as slow as DAC2's were, but nothing kicks them, and they are left as drawn.

   The DAC2 reference diode is now a whole unit, sink and cascode, fed 2.4 Iu by a V-to-I copy 2.4 times wider, which gives the unit gate 2.4 times the conductance. The return sources are drawn at L = 4 µm instead of 8 µm with half the width, a quarter of the gate area on pb, and the pb diode runs at 2 Iu. Both add 2.4 Iu, about 25 µW at tt.

vcm and the quantizer's kickback
   vcm fed the ladder's centre, and through its 12.5 kΩ steps the ladder hangs six 2 pF tap capacitors on it, so vcm's 160 kΩ string recovered with a time constant of about 1 µs. Each rising clock edge draws charge from vcm and the taps as the comparators' clocked tails turn their input pairs on, and most of it returns at the falling edge. In a scratch deck of the quantizer with vcm held by a source (tt, ±0.1 V at its inputs), each rising edge drew 16.1 fC from vcm and the falling edge returned 13.6 fC. In the whole modulator that was a 7 mV square wave on vcm at the clock rate, and since the first edge starts it from the operating point, vcm's cycle mean began 3.9 mV low and was still 0.34 mV off after 192 cycles (the scratch copy of the previous entry). A string with more current or less capacitance would cost tens of microwatts for each halving of the time constant. A two-stage amplifier in ``cells/vtoi.spice`` now drives vcm from the string, whose top is now the node cm.

   Its first version had half of Iu in its input pair, Iu in its output stage and a 1 pF Miller capacitor. In ``dc_fast`` at ss_hot (schematic with the extracted ota1) vcm's cycle mean began 4.0 mV low, overshot by 0.9 mV around cycle 40 and took 62 cycles to come within 0.5 mV, 2 short of the 64-cycle lead-in of that run, and 40 cycles at tt. A longer record at ss_hot with more nodes saved showed the ladder's taps settling back through vcm for about 100 ns after the first edges (refp3 4.3 mV low at cycle 16 and 0.19 mV high at cycle 80), while cm held within 0.05 mV, so the buffer's output impedance near 1 MHz let the ladder's current move vcm. The output stage now runs at 2 Iu with a 0.5 pF Miller capacitor and a 4 kΩ nulling resistor, for about 25 µW in all at tt, and vcm's wake-up at ss_hot fell to 14 cycles in a scratch copy of the DC deck (161 cycles, default steps). After a 20 fC step on vcm in the scratch bias deck, vcm came within 1/e of the step in 6.5 to 9.8 ns and within 1 % in 118 to 170 ns at the four corners, against 271 ns (tt) and 428 ns (ss_hot) for the first version, with an undershoot of about 12 % of the step from the ladder's taps in both.

   vcm moved from 0.893 to 0.901 V at tt, because the ladder's own centre sits 1.3 % low since Rref was lengthened, and the buffer now supplies the tie. The V-to-I loop keeps 61.7° of margin at ff_hot and 63.6° at tt (``vtoi_loop``, schematic, first version of the buffer, whose bias copy is unchanged since), against 64.7° before.

Return sources at half length
   A shorter DAC2 return source at L = 2 µm once cost OTA2's common-mode loop its margin, so ``ota2_loop`` was rerun with the return sources at L = 4 µm (schematic with the extracted ota1). The lowest margins moved by 1.7° at most, and the slow-mode margins rose.

   .. list-table:: ``ota2_loop``, before and after
      :header-rows: 1

      * - Corner
        - Fast, differential
        - Fast, common mode
        - Slow, differential
        - Slow, common mode
      * - tt
        - 75.1° to 75.0°
        - 74.4° to 74.4°
        - 70.7° to 75.6°
        - 69.8° to 75.2°
      * - ss_cold
        - 69.6° to 67.9°
        - 77.1° to 77.0°
        - 77.9° to 75.8°
        - 74.3° to 78.3°
      * - ss_hot
        - 69.8° to 68.1°
        - 73.7° to 73.5°
        - 79.7° to 76.4°
        - 70.5° to 75.0°
      * - ff_hot
        - 71.9° to 72.2°
        - 71.8° to 71.8°
        - 63.1° to 67.4°
        - 68.9° to 72.4°

Direct path through OTA2
   ``direct_step`` measured OTA2's lag on the direct step at 0.165 T at tt in fast mode and 0.182 T at ss_cold, against the 0.05 T that the loop compensation assumes, with OTA2's loop crossing at 124 MHz. Three attempts followed. Scaling R2 and Rz down by two and C2 and the DAC2 units up by two, with a smaller Cm1 and Cm2 and a longer Rs, gave 0.088 T at tt with the loop at 253 MHz and 70°. Scaling by three with Cm1 at 14 µm, Cm2 at 3 µm, Rs at 10 µm and smaller sense capacitors left the common-mode loop at −4.7° at tt, so the step oscillated, and the differential loop at 40° at ss_cold. The third attempt, kept, scales by three with Cm1 at 15 µm, Cm2 at 3 µm, Rs at 9 µm and a 128 fF capacitor on the CMFB gates, for a loop at 235 to 290 MHz with 70° or more and a lag of 0.085 T at tt and 0.111 T at ss_hot. The output still waits about 0.25 ns before it moves, which the amplifier's higher poles set, so a faster crossing alone does not reach 0.05 T, and the rows stay pending. The measured step was also 1.2 to 1.3 times 2·Iu·Rz (200 mV against 154 mV at tt), which the next entry explains.

OTA2 common-mode loop after the speed-up
   The smaller Cm1 and longer Rs gave OTA2's common-mode path gain at high frequency, which crossed at 793 MHz with 16.6° at ff_hot (``ota2_loop``). A 128 fF capacitor on the CMFB gates rolls it off, for 72° there; 1 pF left only 34°. Rs at 10 µm gave a second crossing at 517 MHz with 28° at ss_cold, so Rs is 9 µm. A doubled output stage and a larger Cm2 both lowered the margin, a doubled gmt found no operating point, and DAC2 return sources at L = 2 µm crossed at 571 MHz with 8° at ss_cold.

Direct term through the C2 bank
   The model's loop run (``benches/model_loop.sp``) found the second integrator's feedback branch at 6.06 kΩ plus 1.587 pF in fast mode at tt, where Rz and its switch are drawn for 4.50 kΩ, and at 5.35 kΩ with 6.31 pF in slow mode. The capacitor bank's switches put their junction and channel capacitance, about 0.55 pF in fast mode and 1.2 pF in slow mode, on the node between C2 and Rz. Since C2 ends at the virtual ground, that capacitance is in parallel with C2 for the current through Rz but its charge never reaches the summing node, so the direct step sees Rz·(1 + Cp/C2). ``direct_step`` agreed, with a 200 mV step for two DAC2 units of 18.16 µA (5.5 kΩ). With a2·τz at 1.54 instead of 1.08 the model bench gave 51.5 dB SNDR at tt in fast mode and 56.1 dB in slow mode (2048-sample records). Drawing Rz at 3.15 kΩ instead raised OTA2's feedback factor at high frequency, and its loop crossed at 554 MHz with 40.1° at tt (``ota2_loop``). The DAC2 units were cut from 3 Iu to 2.4 Iu instead, which leaves OTA2's loop as it was (75.3° at tt), sets a2·τz to 1.23 in fast mode and 1.09 in slow mode and a2 to 1.00. In a scratch script of the model with the tt block figures, the mean of eight 8192-sample records rose to 57.7 dB in fast mode and 58.7 dB in slow mode. In the last CI run the model rows read 55.1 to 58.5 dB in fast mode and 56.4 to 59.9 dB in slow mode over 20 mismatch samples.

Loop delay and the loop coefficients
   From the falling clock edge to DAC1 switching takes 0.291 ns at tt (``dc_fast``), and OTA2's direct lag adds 0.663 ns, so the delay after the sampling edge is 0.62 T, past the 0.60 T end of the loop table. a2 and Rz are set for its last row (a2 = 1.200, τz = 0.900, a2·τz = 1.08). A scratch behavioural loop with the measured lag, as a first-order lag or as a pure delay up to 0.65 T, gave 58.5 to 60.5 dB for all three rows of the table, within the scatter between runs, and the 0.60 row was the best of the three at a pure delay of 0.65 T.

Sine record before the OTA2 change
   ``make sine`` at tt in fast mode, on the first whole circuit with the ota1 schematic, gave 55.8 dB SNDR for a −6.00 dBFS tone in bin 17 of 2048, with the second and third harmonics at −67.4 and −62.9 dBc (schematic, noiseless devices, no mismatch). That run took 2 h 40 min of wall time on one core beside other simulations. On the present design (DAC2 units at 2.4 Iu, extracted ota1) ``make sine`` gave 55.4 dB for a −5.99 dBFS tone, with the harmonics at −69.8 and −60.6 dBc, against 55.4 dB from the model on the same record. ``make sine-slow`` gave 55.5 dB against the model's 59.3 dB on the same record, a gap whose cause is not found yet and which is listed in ``signoff/pending``. A run of the design before the DAC2 change, which the model put at 51.5 dB, was stopped unfinished to free a core for CI, so that prediction has no transistor check.

Layout of ota1
--------------

Each entry below comes from ``signoff run signoff/ota1.toml --only drc,lvs,pex`` on the drawn ota1.

PMOS gates left open
   LVS found 41 PMOS devices in the layout against 19 in the schematic, because the script's gate bars joined only the upper row of the generator's gate contacts. Gate bars are now drawn on both rows.

Small metal pads
   The generator's unused gate contact pads, single-pad gate bars and lone via-stack pads broke the metal1 and metal3 minimum-area rules. Gate bars are at least 0.4 µm long on both rows, and lone via pads are 0.42 by 0.6 µm.

Rs body too narrow
   Rs drawn at l = 0.5 µm gives a 0.34 µm resistor body, under Magic's 0.35 µm minimum (P+poly.1a). Rs is l = 0.51 µm in both the schematic and the script, about 2 Ω more, because LVS compares sizes within 1 %.

Stub spacing
   Vertical stubs from the device rows to the routing channel broke metal2, metal3 and via2 spacing where pads of different nets, or pads of one net at both ends of a stub, came close. The script reports every pair of pads closer than the rules allow, and the stubs it named were moved.

Dummies and split nets
   The input-pair dummies had their gates on vss, so LVS kept them as devices. With gate, drain and source on tail they drop out of the match. A missing via at the foot of the cm stub split that net, and the vdd tap strip ran past the n-well, both found by LVS and DRC and mended in the script.

Modulator
---------

Untrimmed extremes
   ``make untrimmed`` ran dc_fast with trim code 4 at ff_hot and ss_hot. Both converted, with errors of 0.39 % and 0.34 % of full scale (positive input) and loop delays of 0.46 ns and 0.84 ns. The trimmed ss_hot run (code 1) read 0.93 %, closer to the limit than the untrimmed one, which fits a loop whose delay is already past the compensated range. On commit 65f6a7c, run in a fresh clone (schematic with the extracted ota1), the same target gave errors of 0.094 % and 0.191 % of full scale at the positive input and 0.094 % and 0.107 % at the negative one (ff_hot, ss_hot), loop delays of 0.211 and 0.366 ns, wake-ups of 39 and 37 cycles and replays of 0.059 and 0.081 LSB. It exits non-zero because the typical-corner power row, judged here at ff_hot, reads 11.69 mW, and OTA2's output-current ratio reads 0.64, as in ``signoff/pending``.

Stretch SNDR and the resonator
   The model at ss_hot gave 56.5 to 58.0 dB in fast mode over five mismatch samples (``signoff sim ... model --corner ss_hot``), short of the 57 dB stretch row in four of them. The plan's reserve, a conductance from the second integrator's output back to the first summing node, was tried in the model alone, in a scratch script that is not kept, with the block figures of the tt run without mismatch and of ss_hot sample 3, as the mean of four 8192-sample records each. With the NTF zero at 0.77 of the band edge (a 530 to 670 kΩ resistor each side) fast mode gained 1.1 dB at tt and 1.8 dB at ss_hot, less than the 2 dB that would justify building it. At 0.58 of the band edge (930 kΩ to 1.2 MΩ, the zero that minimizes in-band quantization noise for this order) it gained 2.9 and 3.0 dB, and slow mode 2.7 and 4.2 dB. Moving the zero from the plan's place was an architecture change that needed its review first, and the resonator was built after it (next entry).

Resonator
   Rres runs from each output of ota2 to the opposite summing node of ota1 (``cells/resonator.spice``), which puts the NTF zeros at 2.32 MHz in fast mode and 0.58 MHz in slow mode. Each side is five res_high_po segments 0.35 µm wide and 193 µm long. The kit's model puts half of each device's capacitance at its two ends, so one long device would show almost none of the line's phase. A scratch ``.op`` and ``.ac`` deck at tt measured 964.9 kΩ and 34 fF a side, and the 34 fF is the kit's area capacitance alone. The 55 aF/µm edge term of Magic's extraction rules adds an estimated 107 fF, drawn as capacitors at the segment joints, for 140 fF a side. The line then lags 17.9° at 2.32 MHz, against 19.1° for twenty segments, and 4.5° at 0.58 MHz. The resonator is a schematic with estimated edge capacitance, not drawn or extracted.

   The model's loop deck measures the transadmittance in place. At tt it gave 1.012 µS at −17.9° in fast mode and 1.034 µS at −4.5° in slow mode, which the model takes as 940 kΩ behind a 22.2 ns lag and 964 kΩ behind 21.6 ns, and at ss_hot 1073 kΩ behind 27.4 ns in fast mode. The model bench without mismatch (``signoff sim signoff/rosebay_droop.toml model --corner X --samples 0``) gave the SNDR below, each from one 8192-sample record with noise and jitter, which scatters by 0.4 to 0.8 dB rms. Before is the design without the resonator, after is the resonator with the longer Rref of the next entry.

   .. list-table::
      :header-rows: 1
      :widths: 20 20 20 20 20

      * - Corner
        - Fast before
        - Fast after
        - Slow before
        - Slow after
      * - tt
        - 58.6 dB
        - 58.8 dB
        - 57.6 dB
        - 61.6 dB
      * - ss_hot
        - 57.0 dB
        - 58.6 dB
        - 56.8 dB
        - 62.8 dB

   Fast mode gains less than the ideal loop's 3 dB. In a scratch script with the tt block figures, fast mode gained 4.0 dB on one record without noise but 1.6 dB as the mean of four records with it, because DAC1's and the input resistors' noise sets its floor, and the line's lag cost 0.7 dB of that.

   The next table gives the rows that the resonator can move, from ``signoff sim signoff/rosebay_droop.toml BENCH --corner X`` on schematics with the extracted ota1, and the light deck from ``signoff sim signoff/ota1.toml ota1_loop``. Before is the last CI run's value as the README lists it. After has the resonator and the longer Rref, except the loop runs at tt, which were made before Rref changed and whose figures do not depend on Iu. The direct-step rows come from the bench with the latch ``.nodeset`` of the entry under Benches. Where the README names the corner, the margins moved by at most 0.6° (``ota2_pm`` at ss_cold, 70.2° to 69.6°), and ``ota1_ugf`` fell from 272.7 to 268.8 MHz at tt and from 197.9 to 194.6 MHz at ss_hot.

   .. list-table::
      :header-rows: 1
      :widths: 22 13 17 12 12 12 12

      * - Row
        - Before, tt
        - Before, worst
        - After, tt
        - After, ss_cold
        - After, ss_hot
        - After, ff_hot
      * - ``ota1_ugf``
        - 272.7 MHz
        - 197.9 MHz (ss_hot)
        - 268.8 MHz
        - 228.6 MHz
        - 194.6 MHz
        - 334.8 MHz
      * - ``ota1_pm``
        - 90.0°
        - 80.2° (ff_hot)
        - 89.9°
        - 98.8°
        - 95.8°
        - 80.2°
      * - ``ota1_pm_slow``
        - 89.7°
        - 87.2° (ff_hot)
        - 89.7°
        - 88.9°
        - 92.5°
        - 87.3°
      * - ``ota1_cm_pm``
        - 63.6°
        - 59.6° (ff_hot)
        - 63.8°
        - 70.2°
        - 66.8°
        - 59.7°
      * - ``ota1_cm_pm_slow``
        - 74.7°
        - 74.7° (tt)
        - 74.7°
        - 78.0°
        - 75.0°
        - 76.3°
      * - ``rs_pm_gain``
        - 28.3°
        - 23.3° (ff_hot)
        - 28.1°
        - 34.4°
        - 31.1°
        - 23.0°
      * - ``ota2_pm``
        - 75.3°
        - 70.2° (ss_cold)
        - 75.1°
        - 69.6°
        - 69.8°
        - 71.9°
      * - ``ota2_pm_slow``
        - 70.8°
        - 63.1° (ff_hot)
        - 70.7°
        - 77.9°
        - 79.7°
        - 63.1°
      * - ``ota2_cm_pm``
        - 74.5°
        - 71.9° (ff_hot)
        - 74.4°
        - 77.1°
        - 73.7°
        - 71.8°
      * - ``ota2_cm_pm_slow``
        - 69.9°
        - 68.9° (ff_hot)
        - 69.8°
        - 74.3°
        - 70.5°
        - 68.9°
      * - ``direct_lag``
        - 0.082 T
        - 0.111 T (ss_hot)
        - 0.083 T
        - 0.107 T
        - 0.112 T
        - 0.086 T
      * - ``direct_lag_slow``
        - 0.083 T
        - 0.097 T (ss_hot)
        - 0.084 T
        - 0.097 T
        - 0.099 T
        - 0.080 T
      * - ``ota1_pm`` (``signoff/ota1.toml``)
        - 90.0°
        - 80.2° (ff_hot)
        - 89.9°
        - 98.8°
        - 95.8°
        - 80.2°

DC gain with the resonator
   The resonator leaves the loop a finite DC gain, so the mean code reads vin/vref·(1 − Rin·V2u/(Rres·vref)), 1.3 % low, which is 0.33 % of full scale at ±0.5 of full scale. The table gives the signed errors of ``dc_fast`` at +0.5 and −0.5 of full scale (``signoff sim signoff/rosebay_droop.toml dc_fast --corner X``). Each is the mean of 96 codes, so it moves in steps of 0.15 % of full scale. Before is a run of the design without the resonator where one was made, and otherwise the README's unsigned value.

   .. list-table::
      :header-rows: 1
      :widths: 16 28 28 28

      * - Corner
        - Before
        - Resonator, Rref as before
        - Resonator, Rref 1.3 % long
      * - tt
        - −0.10 %, −0.05 %
        - −0.40 %, +0.40 %
        - −0.25 %, −0.05 %
      * - ss_cold
        - 0.10 % at −0.5 (README, unsigned)
        - −0.10 %, +0.40 %
        - +0.19 %, −0.05 %
      * - ss_hot
        - −0.26 %, −0.04 %
        - −0.70 %, +0.40 %
        - +0.34 %, +0.26 %
      * - ff_hot
        - 0.39 % at +0.5 (README, unsigned)
        - −0.69 %, +0.39 %
        - −0.54 %, −0.06 %

   With Rref as before, ss_hot and ff_hot kept only 0.30 % and 0.31 % of margin against the 1 % limit, so the seven Rref units are now 42.78 µm long instead of 42.21 µm, 1.3 % more resistance, which lowers Iu by as much and cancels the loss. The vcm string is lengthened with them so that vcm stays at 2.25·vref. The worst error is then 0.54 % at ff_hot. At ss_hot the positive input moved by seven code steps where the gain change accounts for two, and the cause is not found. At tt the model bench reads its −6 dBFS tone at −6.00 dBFS with the longer Rref, against −6.11 dBFS without it.

Crossed corners
---------------

Each block's shortest bench was run once at six crossings of the specification's ranges, outside CI, with ``make crossed`` (``benches/extra.toml``): ff at 1.62 V and 110 °C and ff at 1.98 V and −20 °C, both with low res and cap (trim 7); ss at 1.62 V with low res and cap (trim 7) at 110 °C and at −20 °C; and ff at 1.98 V with high res and cap at 110 °C (trim 1) and at −20 °C (trim 2). With low res and cap at −20 °C the RC product is 0.736 of nominal, past the reach of code 7, which leaves it 6.5 % low. All runs are schematic except ``ota1_loop``, which uses the extracted ota1.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Result at the crossed corners
   * - ``ota1_loop``
     - Before the common-mode fix the fast-mode operating point fell into the dead state at ss_lowrc_hot and the common-mode margin there was 34.9° once the bench was mended (entries above). After the fix every row holds at all six: common-mode margin 49.4° at ss_lowrc_hot and 57.8° or more elsewhere, phase margin 82.1° or more, unity-gain frequency 163 to 501 MHz.
   * - ``ota2_loop``
     - Every row holds: phase margin 72.2° or more (fast) and 62.9° or more (slow, ff_cold), common-mode margins 66.6° and 65.7° or more (ss_lowrc_hot).
   * - ``direct_step``
     - The lag is 0.080 to 0.095 T in fast mode and 0.065 to 0.105 T in slow mode at four crossings, over the 0.05 T of the pending rows as at the locked corners. At ff_cold and ff_highrc_hot the transient stopped at its first step with a time step too small. That run came before the DAC2 units went to 2.4 Iu and before the deck's later changes (see Benches), and no run separated the cause. Commit 5abf8c3 runs both and, on the schematic with the extracted ota1, gave 0.075 T at ff_cold and 0.111 T at ff_highrc_hot in fast mode and 0.021 and 0.030 T in slow mode (``signoff sim benches/extra.toml direct_step``).
   * - ``vtoi_loop``
     - Phase margin 52.8° (ss_lowrc_cold) to 77.1°.
   * - ``startup``
     - Settles within the ramp everywhere, with the final current within 0.0003 % of the live state. The reference current spans 6.7 µA (ff_highrc_cold) to 17.5 µA (ss_lowrc_hot), against 7.3 to 15.6 µA at the locked corners.
   * - ``comparator``
     - Decision within 0.66 ns (ss_lowrc_hot). Without mismatch the ±3 LSB thresholds sit 0.18 and −0.16 LSB off at ff and −20 °C, against about 0.1 LSB at tt, from the ladder taps' kickback. No row limits this systematic part (64-step ramp).
   * - ``dac_match``
     - The bench runs at all six. It gives no spread without mismatch, and the spread rows are sampled at tt and ss_cold.
   * - ``dc_fast``
     - At ss_lowrc_hot, before the OTA2 and OTA1 changes, the errors were 0.65 % and 0.39 % of full scale, with 9.08 mW and a loop delay of 0.396 ns.
   * - ``dc_slow``
     - At ss_cold and ff_hot, on the final design, the slow-mode errors were 0.045 % and 0.243 % of full scale at both inputs, with 1.26 mW and 3.84 mW.

DAC edges
---------

Rising and falling codes at the DAC switches (R22, R29)
   ``benches/dac_edges.sp`` drives DAC1 and DAC2 from the quantizer cell itself, with its clock buffer, the code lines' wire loads of the top level and the DAC references from the bias, the V-to-I converter and the DACs' own reference diodes. A sine of 4.5 LSB at 1/7.31 of the 128 MHz clock feeds the quantizer through 300 Ω loaded by Rz and C2, so that every unit changes sides both ways many times and with zero to three neighbours. The summing nodes carry the integrators' closed-loop impedance as a passive network, checked at tt against the real int1 and int2 (see the deck). ``rosebay_droop/dac_edges.py`` times each unit's crossing of its two switch currents (the kit's BSIM channel currents) from the falling clock edge, and integrates its differential current less an ideal step over 2 ns either side, in units of Iu times the period. The record covers 50 cycles, of which the first four are not measured; the figures below count 79 to 87 transitions of each DAC. The rows ``dac1_edge_skew`` (at most 10 ps) and ``dac1_charge_rms`` (at most 0.003) hold DAC1 at the four corners. The transitions' mean charges are printed: a charge of the same size and opposite sign for the two directions is a shift of every edge, shaped like a delay, while their mean is an error that every transition carries whichever way it goes, like the skew.

   In the first cut a rising code bit left the retiming latch through its pull-up, clocked from a local inverter on ckb, and reached the switch through the driver's input inverter and dp's pull-up, while a falling bit left through the pull-down on ckb and raised dn directly: two stages more for a rising bit.

   The first attempt gave each comparator a pair of code lines, d and db, each pulled down by a stack on ckb and its data, and pulled up, once its data had opened the path, by a PMOS gated by the other line; the switch cell took both lines and lost its input inverter (dp rises when db falls, dn when d falls, each gate falls only after the other gate and its own line are high). The operating point found every set-reset latch balanced at 0.90 V despite the ``.nodeset``, both lines of every pair half-way and every unit stack out of saturation, which kicked DAC1's reference diode for microseconds (units at 10 µA after 20 ns, 7.4 µA after 500 ns). The benches now hold the latches with ``.ic``, which survives ngspice's gmin stepping. The rising line then waited for the falling one and rose over about 200 ps at tt, so the falling switch gate waited for it, both switches of a unit stood fully on together for about 100 ps, and with both in triode the unit current split by the few millivolts between the summing nodes: in some transitions the two currents crossed three times, and the measure refused the record.

   The second attempt drives d and db from two mirror-image clocked inverters, each pulled down on ckb and pulled up on a shared local inverter of ckb (latch_ck), with a clocked keeper on each line from the other. In either direction one line falls on ckb and the other rises one small inverter later, so the falling switch gate follows within about 30 ps. At tt this left a skew of 14.8 ps (falling codes later) and 24.4 ps at ss_cold, and 28.6 ps at ss_hot: the output pin's 10 fF sat on d alone. With 10 fF on db too the skew fell to 0.1 ps at tt, 0.05 ps at ss_cold and 0.2 ps at ss_hot, about 1.5 to 2.4 ps for each femtofarad of difference, so the skew would follow whatever the user hangs on the pins.

   The third attempt, the present design, drives each output pin from its own inverter on db inside the comparator, with a matching dummy inverter on d, and the top level runs the line pairs c0 to c6 and cb0 to cb6 to both DACs with 30 fF each, apart from the pins d0 to d6. The figures below come from the present bench; the first cut was rerun on it. The first two attempts ran on an earlier bench (72 cycles, a 100 ps step ceiling) whose 3.7 LSB sine never toggled the outer two units, since the seven comparators' kickback pulls the 300 Ω source back by up to 0.1 V while they decide.

   .. list-table:: DAC edges, first cut and present design (``dac_edges``, schematics, fast mode; instants in ns after the falling clock edge, skew in ps, charges in unit charges)
      :header-rows: 1

      * - Corner
        - DAC
        - Rise, fall before
        - Skew before
        - Charge rise, fall, rms before
        - Rise, fall after
        - Skew after
        - Charge rise, fall, rms after
      * - tt
        - 1
        - 0.284, 0.250
        - 33.8
        - 0.0075, −0.0115, 0.0009
        - 0.274, 0.276
        - 1.6
        - 0.0100, −0.0091, 0.0008
      * - tt
        - 2
        - 0.294, 0.256
        - 38.4
        - 0.0073, −0.0105, 0.0023
        - 0.285, 0.286
        - 0.8
        - 0.0099, −0.0105, 0.0021
      * - ss_cold
        - 1
        - 0.440, 0.363
        - 77.2
        - −0.0261, 0.0193, 0.0009
        - 0.397, 0.399
        - 2.3
        - −0.0280, 0.0281, 0.0010
      * - ss_cold
        - 2
        - 0.442, 0.364
        - 78.8
        - −0.0172, 0.0127, 0.0010
        - 0.412, 0.415
        - 3.2
        - −0.0150, 0.0141, 0.0011
      * - ss_hot
        - 1
        - 0.390, 0.347
        - 42.7
        - −0.0191, 0.0095, 0.0008
        - 0.371, 0.372
        - 1.0
        - −0.0189, 0.0189, 0.0007
      * - ss_hot
        - 2
        - 0.399, 0.354
        - 44.7
        - −0.0082, 0.0029, 0.0011
        - 0.388, 0.388
        - 0.3
        - −0.0065, 0.0066, 0.0009
      * - ff_hot
        - 1
        - 0.219, 0.192
        - 26.7
        - 0.0099, −0.0126, 0.0013
        - 0.213, 0.213
        - 0.5
        - 0.0130, −0.0118, 0.0013
      * - ff_hot
        - 2
        - 0.225, 0.196
        - 28.5
        - 0.0054, −0.0078, 0.0030
        - 0.219, 0.221
        - 2.0
        - 0.0082, −0.0084, 0.0031

   The mean of the two directions' charges, which no loop shapes, fell for DAC1 from −0.0020 to 0.0005 of a unit charge at tt, from −0.0034 to 0.0000 at ss_cold, from −0.0048 to 0.0000 at ss_hot and from −0.0014 to 0.0006 at ff_hot. The spread of the charges about their means is 0.0007 to 0.0013 for DAC1 before and after, well within its row, and 0.0009 to 0.0031 for DAC2, whose figures are printed only; the spread of about 0.02 that R29 reports is not seen on this bench with either design. With ngspice's default truncation-error tolerance the same bench read DAC1's spreads at up to 0.0030 and its instants' spreads at 3 to 9 ps, and moved the first cut's skew at ss_hot between 42.7 and 58.2 ps with the step ceiling and the record length: the solver's scatter of each crossing moves the step against which the charge is taken. The bench therefore runs at trtol=1, where the instants spread by 0.4 to 3.6 ps. With 200 ps, 60 cycles and the default tolerance the present design read skews of 0.4, 0.8, 0.9 and 1.3 ps at tt, ss_cold, ss_hot and ff_hot.

   In ``comparator`` (no mismatch) the offsets stayed within 0.002 LSB of the first cut's at every corner but one: at ss_hot the +3 LSB comparator read 0.048 against 0.173 LSB, one step of the bench's 0.125 LSB ramp. The decision time to a settled set-reset latch rose from 0.388 to 0.398 ns at tt, 0.529 to 0.573 ns at ss_cold, 0.619 to 0.704 ns at ss_hot and 0.316 to 0.332 ns at ff_hot, since setb now carries the datab inverter as set carries data's, and the centre comparator's supply current from 14.9 to 19.6 µA at tt with the second line and the pin buffer. ``dac_match`` gave the same unit currents. The model bench at tt without mismatch read a quantizer delay of 0.273 ns from the falling edge to DAC1's gates crossing, and an SNDR of 59.5 dB (fast) and 63.2 dB (slow) with its .noise estimates and 5 ps of clock jitter; it still takes one delay for both directions and no transition charge.

   ``dc_fast`` at tt (schematics with the extracted ota1) on the present design: loop delay 0.274 ns (row at most 0.78 ns), errors of 0.050 % and 0.248 % of full scale at +0.5 and −0.5 of full scale (mean codes 5.250 and 1.771), 6.43 mW, model gain 0.30 % off, a replay difference of 0.058 LSB, and output-current ratios of 0.26 (OTA1) and 0.83 (OTA2, still over its 0.5). The replay difference was 0.174 LSB in the last recorded run, and R30 traces the positive window's excess to the DAC bias settling from the balanced latches of the operating point; the conversion benches now start the latches decided (``.ic``), which is the likely reason for the change, though no run separated it from the new latch. The negative window's error is about 1.7 counts in 96 cycles.

The edge bench in the model
   The model first ran the edge deck at 32 cycles instead of the rows' 50, to save time, and DAC1's top unit then rose only once in the 28 measured cycles at tt, so the measure refused the record (``sine_fast`` and ``dc_fast`` at tt, commit 8ae0066). The model runs the full 50 cycles again.

   The quantizer deck's loop-delay measure, which the model used before the edge bench, gave no figure at ss_cold: its window began exactly on a falling clock edge, the first gate crossing came within that cycle, and the search for the clock edge before it found none. The model now takes its delays from the edge bench alone, the quantizer deck measures thresholds only, and ``dc_fast`` times its loop delay where a unit's switch currents cross, with the clock search starting a quarter period before the window.

   In the clean-clone CI run of commit 9fae0e9, four of the first twelve model runs with mismatch (tt samples 1, 4 and 5, ss_cold sample 1) stopped on the edge measure's check that every unit toggles both ways at least twice: the sample's comparator offsets kept DAC1's bottom unit from rising under the bench's sine. The model takes only each DAC's pooled figures, so it now asks for the pooled counts alone (63 to 75 transitions in those samples, with the same delays within 2 ps as the samples that passed). The rows' bench runs without mismatch and keeps the check.

   The same run spent 6.4 minutes on each model run, 4.2 of them on the edge deck at trtol=1. At the default tolerance the deck took 91 s against 191 s at tt beside the same load, with DAC1's delays 2 to 4 ps apart, the mean charges within 0.002 of a unit charge and the charge spread unchanged (0.00087 against 0.00086). At ss_hot the delays moved by 1.6 ps at most, the mean charges from −0.0189 and +0.0190 to −0.0123 and +0.0150, and the spread from 0.0008 to 0.0027, which leaves the model pessimistic, and the replay of the CI run's ss_hot DC record read 0.1114 LSB with either set of edges. The model runs the deck at the default tolerance.

   The edge measure first held every transition's step within 5 % of its DAC's median, to catch an unsettled bias or a missing device. Under the planted fault ``dac1_unit_wide`` (DAC1 unit 3 drawn 10 % wider) it refused every model run (a step of 12.47 µA against a median of 11.36 µA at tt), so ``sndr_fast`` gave no value and the fault went uncaught in the CI run of commit 1d43cb4. A unit's weight is ``dac_match``'s figure, so each step is now held within 5 % of its own unit's median, and a unit's median within half of the DAC's. The model at ss_hot without mismatch then read 41.9 dB in fast mode and 44.1 dB in slow mode under the fault (``signoff sim ... model`` on a patched copy).

Benches
-------

Sine record at ss_hot against the model
   ``make sine`` at ss_hot on the design with the resonator and the slow-mode bias (schematic with the extracted ota1, noiseless devices) gave 55.7 dB, where the noiseless model on the same tone gave 65.3 dB and 59.0 to 65.3 dB over eight tone phases. The replay of the record left 0.53 LSB rms at OTA2's output, against 0.30 LSB for the DC record at the same corner, and that difference added at the model's quantizer brought the model to 55.1 dB. The replay therefore accounts for the transistors' loss, but its cause is not in the model yet, and the fast-mode SNDR rows stay unconfirmed.

Sine records of the present design
   ``make sine`` at tt, ss_hot and ss_cold on commit 1d43cb4 (schematic with the extracted ota1, noiseless devices, circuit and decks as in commit 5abf8c3) gave the figures in the datasheet. Every record's SNDR lies within the noiseless model's lowest to highest over eight tone phases and clears 54 dB plus the model's loss with at least 1 dB to spare: 62.6 dB at tt against 57.95 dB needed, 59.4 dB at ss_hot against 57.75 dB and 58.9 dB at ss_cold against 55.98 dB. The ss_hot record of the design before the DAC edge and wake-up changes read 55.7 dB. None of the three reads ``model_confirmed = 1``, because in each a floor segment below or around the notch lies more than 3 dB from the model's mean, and in each the transistors' floor is the lower one below the notch.

   Two causes were found by rerunning the comparison on the same records with a scratch script (model). The model's edge deck runs at the default truncation-error tolerance, which reads DAC1's transition charges with the solver's scatter (charge spread 0.0029 against 0.0008 at trtol=1 at ss_hot, and mean charges of −0.0354 and +0.0292 against −0.0282 and +0.0281 at ss_cold). Each transition then carries an unshaped error at the input, which raises the model's floor below the notch. With the rows' bench records at trtol=1 in its place the ss_cold record is confirmed, and the gaps below the notch at tt and ss_hot fall to 4.6 and 3.1 dB. The second cause is the resonance. Smoothed over five bins, the transistor records have their notch near bin 28 at tt, at bin 24 or below at ss_hot and near bin 32 at ss_cold, where the model's lies at bins 33 to 36. An AC sweep of the model's loop deck at tt puts the loop filter's resonance at 2.15 MHz (bin 34.4), so at tt the running modulator resonates about a fifth lower than its small-signal blocks. With the resonator conductance scaled by 0.8 and the trtol=1 edges, the model's floors lie within 1.0 to 2.3 dB of the tt and ss_hot records in every segment, and the ss_cold notch segment is 3.5 dB off. The cause of the lower resonance is not established. OTA2's output stage, which reaches 0.89 to 0.93 of its standing current on each clock edge in fast mode (``ota2_current_ratio``, pending), compresses its gain when the currents peak, and is the first candidate.

   ``make sine-slow`` at tt and ss_hot on the same commit gave 60.6 and 61.8 dB, within the model's 60.3 to 63.4 and 61.3 to 64.4 dB and above the 55.4 and 56.5 dB needed. Both notches lie where the model's do (bins 36 and 38 on the transistors at tt and ss_hot against 36 and 37), so the lower resonance belongs to fast mode. At tt the transistors' floor rises toward the tone, 3 to 6 dB over the model's in bins 4 to 10 and 24 and 4.6 dB over it in the segment below the notch, and at ss_hot the notch segment lies 3.1 dB over the model's. Neither cause is found yet.

Sanity range of the DAC deck
   ``benches/dac_match.sp`` accepted DAC2 units between 12 and 24 µA only, a range set before the units became 2.4 Iu. With Rref 1.3 % longer, ss_hot samples 3 and 4 carry 11.7 and 11.9 µA, so the model's DAC deck printed no unit currents there and the full run lost ``sndr_fast`` and ``sndr_slow`` in those two samples. The range now follows DAC1's mean unit, two to three times it, and the model at ss_hot then gave 57.5 to 59.5 dB (fast) and 60.5 to 63.5 dB (slow) in samples 2 to 5.

Replay of the DC record
   The first replay of the tt ``dc_fast`` record through the model's loop filter (schematic with the extracted ota1, block figures of the same corner) fitted one set of initial states and offsets over the whole record and left 0.89 LSB rms. The open loop integrates the model's input-to-DAC ratio, which differs from the transistors' by the 0.3 % that ``gain_error_pct`` reports, into a ramp whose slope flips with the input, so no single offset removes it. Each measured window is now replayed on its own with the input's gain fitted as well, which left 0.174 LSB. Over windows of 31 cycles the difference is 0.02 to 0.06 LSB, so most of the rest changes slowly across a window, and it is 0.24 LSB in the positive window against 0.07 LSB in the negative one. A 1 to 5 % change of any network value, DAC unit, amplifier figure or the DAC delay moved the figure by less than 0.02 LSB, and extra delays for rising and falling DAC edges fitted to the record removed 0.014 LSB, so neither a coefficient nor one edge delay explains it.

Solver tolerance of the DC record
   The tt ``dc_fast`` record rerun with a relative tolerance of 1e-4 instead of the default 1e-3 gave the same codes in every measured cycle, the same errors and model gain, a loop delay of 0.285 against 0.291 ns, and a replay difference of 0.173 against 0.174 LSB, in about three times the CPU time. The difference that the model misses therefore belongs to the circuit or the model and not to the solver, and the benches keep the default tolerance. The peak output currents read higher with the finer steps (OTA1 0.39 against 0.29 of its standing current, OTA2 1.05 against 0.86), because the peaks last a few hundred picoseconds and the default steps sample them coarsely. The ratios printed at the default tolerance can therefore read about 20 % low.


Maximum step for the output currents
   ngspice's own steps in the DC conversion reach the output step, a sixteenth of a period, while the amplifiers' output-current peaks last a few hundred picoseconds. A scratch copy of the fast-mode DC deck (tt, schematic with the extracted ota1, +0.5 of full scale, 80 cycles from the operating point with the latches set, the design before the bias changes) read the currents over cycles 32 to 80 at five maximum steps. The window's largest peak depends on which code transitions happen to fall in it, and the trajectories part after a few cycles, so the mean over the cycles of each cycle's largest OTA2 peak is given beside the ratios.

   .. list-table:: Fast-mode step study (scratch deck, tt)
      :header-rows: 1

      * - Maximum step
        - Time points
        - CPU time
        - OTA1 ratio
        - OTA2 ratio
        - Mean of OTA2's peaks
      * - the solver's own, 488 ps
        - 5,116
        - 229 s
        - 0.146
        - 0.804
        - 214 µA
      * - 122 ps (T/64)
        - 7,963
        - 262 s
        - 0.097
        - 0.787
        - 236 µA
      * - 61 ps (T/128)
        - 12,311
        - 428 s
        - 0.156
        - 0.847
        - 240 µA
      * - 31 ps (T/256)
        - 21,963
        - 797 s
        - 0.151
        - 0.788
        - 238 µA
      * - 15 ps (T/512)
        - 41,919
        - 1,308 s
        - 0.095
        - 0.776
        - 237 µA

   The solver's own steps read OTA2's peaks 10 % low, and from 122 ps down the mean stays within 2 % of the 15 ps figure for 14 % more CPU time than the solver's own steps, against 87 % more at 61 ps. The fast-mode benches therefore take a 122 ps maximum step. The same study in slow mode (tt, 48 cycles, window from cycle 16, present design) gave OTA2 ratios of 0.724, 0.721, 0.713 and 0.714 and mean peaks of 224, 221, 222 and 221 µA at the solver's own 1.95 ns, 488 ps, 244 ps and 122 ps, in 288, 346, 511 and 683 s, so slow mode keeps the solver's own steps. ``dc_slow`` at tt with a 122 ps step took 3,295 s of CPU time for its conversion deck.

Wake-up lead-in of the conversion benches
   The DC and sine decks start every set-reset latch set, to a code of 4, and begin their first measured window after a lead-in whose count the deck holds and prints, 80 cycles in fast mode and 32 in slow mode. The negative window keeps its 32 settling cycles after the input step. ``conversion_bench`` takes the same counts from ``model_bench`` for the windows, the replay and the model's gain run, stops if the deck's differ, and fails if the wake-up that it measures over the lead-in and the first window outlasts the lead-in. The output-current ratios are read over the two measured windows only.

   The table gives the wake-up and the figures that it moves, from ``signoff sim signoff/rosebay_droop.toml dc_fast`` or ``dc_slow`` (schematic with the extracted ota1). The first two columns are the first version of the vcm buffer with lead-ins of 64 (fast) and 48 (slow) cycles, the slow one at a 122 ps maximum step. The column Before is the design before this work, from the README and ``signoff/pending``, with 32 settling cycles and the solver's own steps, and its wake-up counts come from the scratch copy of the entry on the bias kicked at wake-up (old cells, +0.25 of full scale, 256 cycles).

   .. list-table:: Wake-up and conversion figures (cycles of the mode's clock)
      :header-rows: 1

      * - Figure
        - Before, fast, tt
        - First buffer, fast, tt
        - First buffer, fast, ss_hot
        - Final, fast, tt
        - First buffer, slow, tt
        - Final, slow, tt
      * - ``wake_up_cycles``
        - not measured
        - 41
        - 62
        - 44
        - 10
        - 11
      * - DAC2 unit, DAC2 return, vcm
        - 65, 184, 180
        - 30, 41, 40
        - 41, 54, 62
        - 32, 44, 16
        - 7, 10, 9
        - 8, 11, 3
      * - ``replay_pos_lsb``, ``replay_neg_lsb``
        - 0.213, 0.059
        - 0.154, 0.046
        - 0.170, 0.105
        - 0.058, 0.043
        - 0.010, 0.006
        - 0.058, 0.039
      * - ``ota1_current_ratio``, ``ota2_current_ratio``
        - 0.29, 1.01
        - 0.188, 0.888
        - 0.194, 0.680
        - 0.183, 0.874
        - 0.302, 0.780
        - 0.318, 0.786
      * - ``power_mw``
        - 6.33
        - 6.36
        - 5.42
        - 6.37
        - 4.71
        - 4.72

   DAC1's currents settled within 2 cycles and the codes were valid from the second edge in every run. The final design's ``dc_fast`` at tt read errors of −0.099 % and +0.099 % of full scale, a loop delay of 0.290 ns and a model gain 0.60 % off, where the first buffer's run read 0.050 %, 0.099 %, 0.291 ns and 0.30 %. The positive mean code moved by one code in 96. In slow mode the replay read 0.010 and 0.006 LSB at a 122 ps maximum step against 0.058 and 0.039 LSB at the solver's own steps, so in slow mode most of what ``replay_slow`` reads comes from the solver's steps, while the output currents do not move with them. At ss_hot a longer scratch record with the first buffer (450 cycles at the solver's own steps) read 0.310 LSB for a window from cycle 64 and 0.149 to 0.194 LSB for windows from cycles 96 to 320, so at that corner the rest of the positive window's difference does not come from the wake-up.


Latches held in the operating point
   The first lead-in decks set each set-reset latch and code line with ``.nodeset`` to a code of 4. In ``dc_fast`` at tt the operating point then held the code lines at 1, 0, 1, 1, 1, 1, 1 (d0 to d6), since the nodeset only starts Newton and dynamic gmin stepping moved four latches, so the first edge read a code that is no thermometer code. The decks now hold the same nodes with ``.ic`` while the operating point is found, and a three-cycle scratch copy at tt started at exactly code 4 and kept it until the first decision. The ``.nodeset`` runs are the ones in the tables above.


Measures that combine other measures
   A ``.meas ... param=`` line that combined two measures printed its value and then failed on ngspice's second pass through the measures, and a ``.meas ... avg par(...)`` line lost its vector on that pass, which voided five corner runs of the DC benches. The DC benches take every measure in the control section now, before ``linearize`` changes the current plot.

String tests in the control section
   ``if $window eq pos`` read ``pos`` as a vector and stopped the DC bench on a short test run. The loop over the two windows is numbered.

Dead state in the loop benches
   At ss, 1.62 V and 110 °C with low res and cap (a crossed corner), ``ota1_loop`` found an operating point with OTA1's outputs at 7.5 mV in fast mode. The 1 GH inductors tied each summing node to an output, so a state with the outputs near 0 V and the input pair off held itself, and the common-mode pull-down did not break it there. ``dc_fast`` converted normally at the same corner (0.65 % and 0.39 % of full scale), so the state belonged to the bench. The inductors now close each integrator through sources that carry only the differential output, which holds the summing nodes' common mode at 0.9 V. The live state was then found at every corner tried, and the tt figures moved by less than 1° (``ota1_loop``, extracted ota1).

Operating points in the loop benches
   Every ``op`` and ``ac`` in the loop benches starts from scratch and needs dynamic gmin stepping, about 2000 Newton iterations each, which sets most of their cost. Removing the quantizer from ``ota1_loop`` halved each operating point at tt, but at ff_hot no stepping method converged, and removing DAC1 from ``ota2_loop`` made gmin stepping fail in five of ten runs. Both loads stay. A larger ``itl1`` made the light ``ota1_pm`` deck slower, not faster.

Comparator bench cost
   The comparator bench was 77 % of the CI time. Its code lines are now loaded by the DAC switch pairs and drivers alone (``dac1_switch``, ``dac2_switch``), which are the whole of their load, and the ramp takes 32 steps of 0.063 LSB over ±1 LSB. At tt without mismatch the offsets moved by at most one step and the decision time at ss_cold fell from 0.76 to 0.56 ns, because the overdrive at the first trip is now up to 9 mV. A coarse ramp followed by a fine one in the same run was 3.6 times cheaper, but at ss_cold single samples moved by up to 0.11 LSB (sample 11, bottom comparator, 0.402 against 0.289 LSB), a dependence on the decision history that is not explained, so it was dropped. A 100 ps step moved ss_cold offsets by −0.06 to −0.34 LSB. A 25 ps step moved 7 of 18 ss_cold offsets by one or two 4.5 mV steps and decision times by up to 0.24 ns, so the ss_cold sigmas carry numerical error of about that size. The ramp later went to 16 steps of 0.125 LSB over the same span, which halves the transient. At ss_hot with 30 samples the three sigmas read 0.096, 0.149 and 0.156 LSB against 0.089, 0.145 and 0.149 LSB with 32 steps (``signoff sim ... comparator --corner ss_hot``), close to the 0.004 LSB that the coarser rounding adds.

DC bench cost
   ``dc_fast`` takes about 61 time points a cycle, and about 38 of them fall within 0.5 ns after the two clock edges, where the comparators decide and the DACs switch. A maximum step of a quarter period removed 6 % of the points and no CPU time. The counts of its windows are fixed by the specification, so the DC benches keep their cost. A relative tolerance of 3e-3 moved one code of 96 and the loop delay by 14 ps at tt, and a truncation-error factor of 20 gave the same codes but ran longer than the default run beside it, so neither was kept.

Direct-step bench cost
   Maximum steps of 25 ps (fast mode) and 100 ps (slow mode) instead of 10 ps and 40 ps halved ``direct_step`` at tt (105 s against 226 s under the same load) and moved the lag from 0.0836 to 0.0823 T in fast mode and from 0.0828 to 0.0827 T in slow mode.

Direct step at ff_hot with the resonator
   With the resonator on OTA2's outputs, ``direct_step`` stopped at the first step of its slow-mode transient at ff_hot with a time step too small, after the fast-mode step had given 0.086 T. It stopped the same way with Rres ended at a 0.9 V stand-in for the first summing nodes through 10 kΩ and with Gear integration, and ``.option gmin=1e-15`` mended ff_hot but stopped tt the same way, while the longer Rref alone ran. The operating point printed before the failing step had the set-reset latches of all seven comparators balanced at 0.900 V, since they have no history there. A ``.nodeset`` that starts each latch set lets the bench run at all four corners, and the clock's two cycles before the step overwrite that state. At tt the lags moved from 0.084 to 0.083 T in fast mode and stayed at 0.084 T in slow mode.

Loop phase across the resonator's notch
   With the resonator the fast-mode differential loops of ``ota1_loop`` and ``ota2_loop`` pass a notch at its zero, where the path through both integrators and Rres cancels the feedback through C1 or C2. ngspice's unwrapped phase loses a whole turn there, so at tt ``ota1_loop`` read −450.1° at the crossing and a margin of −270°. The loop benches and the light ``ota1_pm`` deck now read the phase at the crossing within −360° to 0°. Slow mode's zero lies below the 1 MHz start of the sweep, so its loops were not affected.

Model bench cost
   Each analysis of the model's loop deck finds its own operating point, and each needs dynamic gmin stepping of about 790 Newton iterations, as in the loop benches. The deck therefore runs no separate ``op``, takes its AC at seven frequencies and its noise at four, and needed four operating points in all. The resonator's point at its zero is an AC analysis of its own in each mode, which brings the count to six and added about 8 s each at tt. A larger ``itl1``, fewer true gmin steps and source stepping were all slower, and source stepping found a false operating point. The quantizer deck ramps each comparator over ±0.75 LSB in 8 steps at a 100 ps maximum step, which gave the same thresholds at tt as 50 ps within 0.1 mV. The transistor DC conversion runs only in the run without mismatch at each corner, where its row is judged. A first version ran it at tt alone, and the row failed at the other three corners for want of a figure.

Noise record of the model's loop deck
   The first version of ``benches/model_loop.sp`` wrote the integrated-noise plot instead of the spectrum, and its spectrum held no device contributions. ngspice keeps each device's contribution only with a summary after every point, and ``write`` takes the newest plot, so the deck now asks for the summary and drops the integrated plot before it writes. ngspice also puts a blank line between the points of an ASCII noise record, which the reader now skips.

Record length of the model's SNDR
   With 2048 samples the model's fast-mode SNDR at tt moved from 54.0 to 59.9 dB over 20 noise and jitter seeds (1.6 dB rms), enough for a sound design to fail a row in one sample of twenty. With 8192 samples and the tone in bin 67 it moved by 0.4 to 0.8 dB rms over eight seeds, so the rows take the longer record.

One DAC delay for both code directions
   The model switched both DACs at the single delay of ``benches/model_quantizer.sp`` and carried no transition charge, so it could not show the unshaped error at the input that the ss_hot sine record has. Each DAC now has a delay for rising and for falling code bits, after the falling clock edge, and each transition adds a charge to its DAC's summing node: a mean for each direction and a spread drawn for every unit and transition. With the ss_hot block figures of the model bench without mismatch, the noiseless model gave the figures below, each the power mean of four 8192-sample records with the tone in bin 67 at phases a quarter turn apart (``tests/test_model.py`` and a scratch script that is not kept, model only). DAC2's error is shaped by the first integrator, so its skew costs nothing that the records resolve. A skew with a charge spread of 0.01 to 0.02 lands at 53.7 to 57.0 dB, where the transistor record at ss_hot stands (55.7 dB).

   .. list-table:: Noiseless model at ss_hot, fast mode
      :header-rows: 1

      * - DAC1 rising and falling edges
        - DAC1 charge spread
        - SNDR
      * - 373 and 373 ps
        - none
        - 61.4 dB
      * - 402 and 344 ps
        - none
        - 59.2 dB
      * - 373 and 373 ps, DAC2 at 402 and 344 ps
        - none
        - 61.8 dB
      * - 373 and 373 ps
        - 0.003
        - 61.2 dB
      * - 373 and 373 ps
        - 0.02
        - 53.8 dB
      * - 402 and 344 ps
        - 0.01
        - 57.0 dB
      * - 402 and 344 ps
        - 0.02
        - 53.7 dB

   The model bench at tt and ss_hot without mismatch, run without the edge bench, printed ``dac_edges_measured = 0`` and the same SNDR as before the change in slow mode and on the 2048-sample records, while the noisy 8192-sample fast-mode record moved from 60.02 to 59.85 dB at tt and from 59.16 to 59.12 dB at ss_hot, for the cause in the next entry. With the block figures of that ss_hot run and the first cut's DAC1 edges on both DACs (402 and 344 ps with a charge spread of 0.01 or 0.02), the bench's record with noise and jitter gave 56.4 and 52.0 dB in fast mode and 62.0 and 60.7 dB in slow mode, where the same charge is a quarter of a unit's charge in the longer period (scratch script, model).

Noise sum in a set's order
   The model bench summed each source's ``.noise`` contributions in the order of a Python set, which follows the hash seed, so the densities moved in their last bit from one run of the same commit to the next and the noisy fast-mode record at tt read 60.02 dB in one run and 59.85 dB in the next (``signoff sim ... model --corner tt --samples 0``). The contributions are now summed in sorted order.

Scatter of the noiseless model
   A noiseless loop's SNDR moves by about 1 dB with any change of its code sequence. With the ss_hot block figures, a charge spread of 1e-5 of a unit's charge moved the mean of eight 2048-sample records from 62.2 to 61.5 dB, and one of 0.001 to 63.0 dB (scratch script, model). The model's tests therefore compare power means of four 8192-sample records against a reference that carries a negligible spread of its own.

Floor segments of one sine record
   The sine comparison reads the in-band floor below, around and above the resonator's notch. Over 32 tone phases of the noiseless model with the ss_hot block figures (2048 samples, bin 17, scratch script, model), one record's floor scattered by 1.9, 2.7 and 1.6 dB (standard deviation) in the three segments, and four of eight records of the model itself, judged against its own eight-phase reference, met the 3 dB rule in every segment. A record that the model describes can therefore read ``model_confirmed = 0``, and the comparison prints each segment's scatter over the phases beside it. A loop without the resonator stood 6.6 to 11.4 dB over the model's floor around the notch in six records.

Harmonics in a shaped floor
   ``rosebay_droop/spectrum.py`` reported a harmonic as the sum of its lobe, which in a shaped floor is mostly noise. In a scratch script, the lobe of noise alone held four times the floor's share in 0.7 to 5 % of records, because the window's bins are correlated. A harmonic is now read only where one of the three bins at its centre stands 14 times over the floor's mean bin, and its power is the lobe less the floor; otherwise the figure is the floor's share of the lobe with ``hd2_above_floor`` or ``hd3_above_floor`` at 0. In 3000 records of second-order shaped noise and 3000 of white noise, 1 and 2 of 6000 harmonics read as above the floor. A third harmonic 20 dB over the floor's share read within 0.4 dB as the mean of eight records, and within about 0.3 dB rms on one record, since the noise in the lobe adds to the harmonic's bins coherently.

Parallel runs
   Alone, the ``dc_fast`` deck took 537 s of CPU time at tt, and with eight runs beside it on the 8-core machine 1029 to 1122 s of wall time, nearly all of it CPU time. CI therefore runs three simulations for every four cores, which still leaves the model's many short runs enough slots.

Plot script against the sine bench
   ``doc/plots.py`` read the transistor spectrum from ``sine_spectrum.txt`` and the record's SNDR from ``post.log``, files that the sine bench stopped writing once the bench became a command bench, so the spectrum plot of a fresh run showed the model alone. The script now takes the samples from the record ``sine_codes.txt`` through ``sine_codes.output_samples`` and reads the spectrum and SNDR with the tested functions of ``spectrum.py``.

Noise sum by hierarchy
   The first post script that sums OTA1's ``.noise`` contributions by hierarchy also added ngspice's component vectors of each device (``.id``, ``.1overf``, ``_thermal``) to the device totals. It now sums device totals only and checks the plot name.

Drain-current sign of the kit's devices
   In a scratch deck with ngspice 45 and the kit, two PMOS fingers written with drain and source in opposite orders gave the same ``@m...[id]``, and so did two NMOS fingers. ngspice gives id positive in the device's own conduction direction whichever terminal the netlist names the drain, so the net current into an output is the PMOS current less the NMOS current. ``rosebay_droop/output_current.py`` and ``direct_step`` take the sign from the device type.

Solver of the direct-step bench
   Once OTA2 kept its fast-mode bias in slow mode, Sparse stopped the slow-mode transient of ``direct_step`` at its first time step at tt, and so did a run without ``itl4``. KLU ran it, but with KLU the fast-mode transient started with OTA2's outputs at a rail. The deck therefore switches to KLU before the slow-mode transient only, and its fast-mode lag is the same as with Sparse (0.0823 T at tt). With 300 Ω on lines d1 to d3, the fast-mode transient stopped at its first step at tt, so those lines keep 1 kΩ.

CI time
-------

Clean-clone runs of commits 1123900 and 5b54591
   ``.ci/run`` in a fresh clone of commit 1123900 with an empty HOME, on an otherwise quiet 8-core machine with six simulations at a time, took 24 min 42 s of wall time and 105 min 16 s of user time and ended in SIGNOFF OPEN with the figures of the run of commit 5abf8c3. Its circuit and benches are those of commit c8342ab. Each ``dc_fast`` took 402 to 428 s, ``dc_slow`` 367 s and ``wake_up`` 178 s from the first and last file times of their run folders, about a third of the times in the table below, so the two runs compare machines and not designs. On the same machine a fresh clone of commit 5b54591, whose changes after 1123900 are in documents and ``signoff/pending`` alone, took 26 min 53 s of wall time and 116 min 29 s of user time with the same 42 figures.

Clean-clone runs of commits 5abf8c3 and c8342ab
   ``.ci/run`` in a fresh clone of commit c8342ab with an empty HOME, on an otherwise quiet 8-core machine with six simulations at a time, took 66 min 56 s of wall time and 296 min 34 s of user time and ended in SIGNOFF OPEN. Every one of its 42 figures equals that of the run of commit 5abf8c3, whose circuit and benches it shares. That run took 117 min 0 s and 412 min 17 s beside five sine records of one core each, so about eleven simulations shared the eight cores. The table gives each bench's wall time a run in the quiet run, from the first and last file times of its run folders.

   .. list-table:: Bench times in the run of commit c8342ab
      :header-rows: 1

      * - Bench
        - Runs in CI
        - Wall time a run
      * - comparator
        - 124
        - 10 to 13 s
      * - dac_match
        - 60
        - 5 to 13 s
      * - dac_edges
        - 4
        - 133 to 166 s
      * - ota1_loop (full deck)
        - 4
        - 94 to 152 s
      * - ota1_loop (light deck in ota1.toml)
        - 4, and 4 more under the Rs fault
        - 20 to 31 s
      * - ota2_loop
        - 4
        - 65 to 100 s
      * - direct_step
        - 4
        - 128 to 169 s
      * - vtoi_loop
        - 4
        - 5 to 7 s
      * - startup
        - 4, and 4 more under the start-up fault
        - 8 to 14 s
      * - dc_fast, with the model's block decks and gain run
        - 4
        - 1288 to 1428 s
      * - dc_slow, the same
        - 1
        - 1179 s
      * - wake_up
        - 1
        - 481 s
      * - model, mismatch samples
        - 20
        - 142 to 192 s
      * - model under the DAC1 fault
        - 20
        - 128 to 191 s

   The DC conversions and the model's 40 runs take about three quarters of the time. Each of them starts with the model's four block decks, and each block deck's operating point goes through gmin or source stepping. The model's edge deck took 77 s a run over its 45 runs, 58 minutes in all.

Earlier runs
   The second CI run of commit c7d93ab, on a quiet machine with four runs at a time on 8 cores, gave these bench times.

   .. list-table:: Bench times in the run of commit c7d93ab
      :header-rows: 1

      * - Bench
        - Runs in CI
        - Time a run
      * - comparator
        - 124
        - 9 to 18 s
      * - dac_match
        - 60
        - 6 to 15 s
      * - ota1_loop (full deck)
        - 4
        - 90 to 144 s
      * - ota1_loop (light deck in ota1.toml)
        - 4, and 4 more under the Rs fault
        - 20 to 29 s
      * - ota2_loop
        - 4
        - 68 to 121 s
      * - direct_step
        - 4
        - 118 to 129 s
      * - vtoi_loop
        - 4
        - 8 to 11 s
      * - startup
        - 4, and 4 more under the start-up fault
        - 16 to 20 s
      * - dc_fast
        - 4
        - 830 to 976 s
      * - dc_slow
        - 1
        - 1226 s
      * - model, mismatch samples
        - 20, and 20 more under the DAC1 fault
        - 77 to 142 s
      * - model, without mismatch
        - 4, each with its transistor DC conversion
        - 916 s at tt

   Every run below is ``.ci/run`` in a fresh clone with an empty HOME on the same 8-core machine, timed with ``time``.

   .. list-table:: Earlier CI runs
      :header-rows: 1

      * - Run
        - Wall time
        - User time
        - Beside it
      * - commit 1402058, six runs at a time (``JOBS=6``), ended in SIGNOFF FAIL
        - 56 min 46 s
        - 260 min 45 s
        - two ``make sine`` runs, one core each, all through
      * - commit f14669d, four runs at a time
        - 93 min 12 s
        - 309 min 11 s
        - two ``make sine`` runs, one core each, all through
      * - the commit before f14669d, whose model ran the transistor DC conversion at tt alone and so failed ``model_gain`` at three corners
        - 67 min 42 s
        - 222 min 6 s
        - nothing for 62 minutes, then the two sine runs
      * - the design before the model (commit 02c426a), eight runs at a time
        - 33 min 12 s
        - 205 min 21 s
        - the first-circuit run below at nice 19, taking idle cycles only
      * - the first whole circuit (commit 85a0446)
        - 154 min 7 s
        - 372 min 36 s
        - the run above, at nice 19 beside it and alone after it, so its wall time is not comparable
