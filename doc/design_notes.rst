Design notes
============

Each entry is a design failure met while the first cut was built, with its cause and the fix taken. Figures come from schematic runs at the corner named.

Devices
-------

Regular-Vt PMOS at analog current densities
   pfet_01v8 at L ≥ 0.5 µm gave about 3.5 µA at 1 V source-gate voltage for W = 10 µm, and its threshold sits near 1.2 to 1.35 V at analog densities. Every analog PMOS in the IP is pfet_01v8_lvt.

Long narrow NMOS at the slow corner
   An nfet_01v8 of W = 0.42 µm and L = 20 µm stopped ngspice at ss with a negative channel-length modulation parameter. The bias cell uses W = 0.5 µm and L = 16 µm instead.

Capacitor banks
---------------

Transmission gates at mid-rail
   A regular-Vt transmission gate (10/0.15 and 20/0.15) measured 34 kΩ at 0.9 V at ss_cold and 1.62 V, because both devices are near threshold there. The bank's switches are LVT gates sized with their branch capacitance, and the bank measured 81 Ω in series with 0.80 pF at code 4 at ss_cold.

Amplifiers
----------

Rs too large
   With Rs at the first estimate, the Rs·Cm1 zero held the loop gain near 0 dB from 0.5 to 2 GHz, and at ss_cold it crossed again at 1.48 GHz with 36° of margin. Rs was cut to about 340 Ω in fast mode and 570 Ω in slow mode.

Slow common-mode sense
   The 20 kΩ sense resistors with the CMFB pair's gate capacitance put a pole near 400 MHz in the common-mode loop, for 47° of margin. A 128 fF MIM capacitor across each sense resistor raised it to 55° to 65°.

Output common-mode offset
   A drain-voltage difference in the tail mirror put the output common mode 37 mV off vcm. Giving the CMFB two thirds of the first-stage load cut it to 13 to 31 mV.

Second operating point in the loop benches
   The 1 GH inductors tie the summing-node common mode to the output common mode at DC, so the loop benches have a second solution with the input pair off, the first-stage output at vdd and the outputs near 0 V. ``op`` found it at ss_cold and ff_hot. The benches seed the live state with ``.nodeset``.

Rs shorted keeps its margin
   With Rs shorted, ota1 kept 60.6° to 64.1° of phase margin at the four corners, above the 50° limit, so the planted fault opens Rs instead.

OTA2 too slow on the direct step
   A scratch transient of int2 with the real ota2, capbank, dac2 and quantizer load at tt (one DAC2 unit switched, fast mode, trim code 4) showed the output reaching the ideal 2·Iu·Rz step of 139 mV only 2.2 ns after the unit switched, which is 0.28 T against the plan's 0.05 T. The amplifier's 99 MHz loop bandwidth sets it. With 0.08 T from the clock edge to the DAC, the total loop delay comes near 0.8 T, past the 0.62 T where the loop compensation has a solution. The modulator still converts DC within 1 % at every corner, but the noise transfer function cannot be the one designed until ota2 is about four times faster and Rz and a2 are set for the delay then measured.

Quantizer
---------

Comparator hysteresis
   With the SR latch hung directly on the StrongARM outputs, the comparator showed ±13.5 mV of hysteresis, because the latch loaded the two outputs differently according to its stored state. Inverters now buffer both outputs into a NOR latch, and the hysteresis is below the 1 mV step of the bench.

Kickback on the ladder taps
   With only gate capacitance on the taps, each clocked tail pulled its tap down by about 300 mV, and the ±3 LSB comparators decided wrongly. A 2 pF MIM capacitor on each tap reduced the kick to about 10 mV. The remaining kick leaves about ±0.1 LSB of systematic offset on the outer comparators at tt.

Bench time step
   A ramp simulated with a 200 ps maximum step gave random decisions, and 100 ps moved the trip point by one 1 mV step. The comparator bench uses 50 ps.

References and DACs
-------------------

Start-up latch
   In the first start-up circuit, leakage through the sense PMOS lifted its output during the supply ramp before the inverter could act, so the latch settled off and the core stayed at zero current at tt. A strong LVT pull-up and a weak pull-down in the inverter, and MIM capacitors that hold the sense node low and make the latch follow the supply, fixed it.

Zero-current state in the DAC bias
   The PMOS return-source bias was made through a cascode whose gate bias came from that same PMOS, so the DAC bias had a zero-current state and the operating point needed gmin stepping. The return-source bias branch now comes straight from iref. The return sources then give 0.5 % (DAC1) and 1.3 % (DAC2) more than the sinks take, which is common-mode current only.

V-to-I copies at the ladder input
   The ladder's input sits at 1.12 V, and the first current copies lost 1.8 % there at ss_hot. Longer mirrors and wider cascodes hold every copy within 0.5 % from 0.6 to 1.15 V.

V-to-I loop margin
   With a 1 pF compensation capacitor the V-to-I loop had 46.7° of phase margin. It uses 2 pF.

Modulator
---------

Untrimmed extremes
   ``make untrimmed`` ran dc_fast with trim code 4 at ff_hot and ss_hot. Both converted, with errors of 0.39 % and 0.34 % of full scale (positive input) and loop delays of 0.46 ns and 0.84 ns. The trimmed ss_hot run (code 1) read 0.93 %, closer to the limit than the untrimmed one, which fits a loop whose delay is already past the compensated range.

Benches
-------

Measures that combine other measures
   A ``.meas ... param=`` line that combines two measures printed its value and then failed on ngspice's second pass through the measures, which voids the figure. The DC benches average the supply power directly, and compute the loop delay in the control section.
