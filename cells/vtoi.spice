.subckt vtoi_amp vref fb ibias out pcas vdd vss

* bias from ibias
xbias_in ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA input diode
xbias_pd pd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA into the pmos diode
xbias_pdiode pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58  ; low overdrive leaves room for the tail at 1.62 v

* input stage
xin_tail t pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58  ; 5 uA tail
xin_ref a vref t vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; pmos pair for the 0.4 v input, 32 um2 for offset
xin_fb x fb t vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; pmos pair for the 0.4 v input, 32 um2 for offset
xload_a a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; mirror load
xload_x x a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; mirror load

* output stage
xout_n out x vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; four times the load density for 10 uA
xout_p out pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58  ; 10 uA load
xcomp_c out cz sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62  ; miller capacitor, 2 pf
xcomp_r cz x vss sky130_fd_pr__res_high_po w=1.41 l=85.63  ; nulling resistor, 20 kohm

* cascode bias for the copies
xcas_n pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 2.5 uA
xcas_drop e pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; triode drop places the copy drains about 0.35 v below vdd
xcas_diode pcas pcas e vdd sky130_fd_pr__pfet_01v8_lvt w=7.01 l=0.5 ad=2.0329 as=2.0329 pd=14.6 ps=14.6  ; cascode replica at 2.5 uA

* estimated wire load
c_vref vref vss 20f

.ends vtoi_amp

.subckt vtoi_copy gate pcas fb iu1 iu2 iu3 vcm vdd vss

* reference resistor, seven rin units drawn 1.3 % long
* The resonator leaves the loop a finite DC gain, and the mean code would read 1.3 % low. The longer
* units lower Iu by as much, which cancels it. The vcm string below is lengthened with them.
xrref0 fb r0 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrref1 r0 r1 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrref2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrref3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrref4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrref5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrref6 r5 vss vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit

* source forcing vref on rref
xref_src ref_m gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 0.26 v overdrive, 48 um2
xref_cas fb pcas ref_m vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; wide cascode leaves room for the ladder at 1.12 v

* iu1 copy
xiu1_src iu1_m gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 0.26 v overdrive, 48 um2
xiu1_cas iu1 pcas iu1_m vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; wide cascode leaves room for the ladder at 1.12 v

* iu2 copy, 2.4 iu for a diode of a whole DAC2 unit
xiu2_src iu2_m gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.8 l=4 ad=8.352 as=8.352 pd=58.18 ps=58.18  ; 2.4 copies, same overdrive
xiu2_cas iu2 pcas iu2_m vdd sky130_fd_pr__pfet_01v8_lvt w=38.4 l=0.5 ad=11.14 as=11.14 pd=77.38 ps=77.38  ; 2.4 cascodes, same density

* iu3 copy
xiu3_src iu3_m gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 0.26 v overdrive, 48 um2
xiu3_cas iu3 pcas iu3_m vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; wide cascode leaves room for the ladder at 1.12 v

* vcm copy
xvcm_src vcm_m gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 0.26 v overdrive, 48 um2
xvcm_cas cm pcas vcm_m vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; wide cascode leaves room for the ladder at 1.12 v

* reference for vcm, iu through 2.25 rref
xrcm0 cm c0 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm1 c0 c1 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm2 c1 c2 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm3 c2 c3 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm4 c3 c4 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm5 c4 c5 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm6 c5 c6 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm7 c6 c7 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm8 c7 c8 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm9 c8 c9 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm10 c9 c10 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm11 c10 c11 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm12 c11 c12 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm13 c12 c13 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm14 c13 c14 vss sky130_fd_pr__res_high_po w=1.41 l=42.78  ; 10.13 kohm unit
xrcm15 c14 vss vss sky130_fd_pr__res_high_po w=1.41 l=34.21  ; 7.6 kohm with the end resistance of the ratio, the last three quarters of a unit
xcm_dec cm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; filters the string's noise, nothing kicks cm

* vcm buffer
* The ladder hangs about 12 pF on vcm behind its 12.5 kohm steps, and each rising clock edge draws about
* 16 fC from it. On the 160 kohm string alone vcm took about 1 us to recover, so a two-stage amplifier
* drives vcm from cm. The ladder's taps settle back through vcm for about 100 ns after each disturbance,
* and the output stage runs at 2 iu with a 0.5 pF miller capacitor to keep vcm within 0.5 mV meanwhile.
xbuf_bias_src buf_bias_m gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; half of iu
xbuf_bias_cas buf_bias pcas buf_bias_m vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; same density as the copies
xbuf_bias buf_bias buf_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; diode for the tail and the sink
xbuf_tail buf_tail buf_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; half of iu
xbuf_in_cm buf_out1 cm buf_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; weak inversion for gm, 8 um2 for offset
xbuf_in_vcm buf_mirror vcm buf_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matches in_cm
xbuf_load_mirror buf_mirror buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; mirror load
xbuf_load_out1 buf_out1 buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; mirror load
xbuf_out vcm buf_out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 2 iu at the mirror loads' density
xbuf_sink vcm buf_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 2 iu
xbuf_cc buf_out1 buf_cz sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81  ; miller capacitor, 0.5 pf
xbuf_rz buf_cz vcm vss sky130_fd_pr__res_high_po w=1.41 l=16.9  ; nulling resistor, 4 kohm, near 1/gm of the output stage
xcdec vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; holds vcm against each edge's kick

* estimated wire load
c_gate gate vss 20f
c_iu1 iu1 vss 30f
c_iu2 iu2 vss 30f
c_iu3 iu3 vss 30f
c_vcm vcm vss 50f
c_cm cm vss 10f

.ends vtoi_copy

.subckt vtoi vref ibias iu1 iu2 iu3 vcm vdd vss
xamp vref fb ibias gate pcas vdd vss vtoi_amp
xcopy gate pcas fb iu1 iu2 iu3 vcm vdd vss vtoi_copy
.ends vtoi
