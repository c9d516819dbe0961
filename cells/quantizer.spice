.subckt quantizer inp inn clk ip vcm c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 d0 d1 d2 d3 d4 d5 d6 vdd vss

xclock clk ck ckb vdd vss clkbuf
xladder ip refp1 refp2 refp3 refn1 refn2 refn3 vcm vss ladder

* comparator k trips at (k - 3) LSB; below zero the taps swap
* Each drives the code line pair ck, cbk to the DACs and, through its own buffer, the output pin dk.
xcomp0 inp inn refn3 refp3 ck ckb c0 cb0 d0 vdd vss comparator
xcomp1 inp inn refn2 refp2 ck ckb c1 cb1 d1 vdd vss comparator
xcomp2 inp inn refn1 refp1 ck ckb c2 cb2 d2 vdd vss comparator
xcomp3 inp inn vcm vcm ck ckb c3 cb3 d3 vdd vss comparator
xcomp4 inp inn refp1 refn1 ck ckb c4 cb4 d4 vdd vss comparator
xcomp5 inp inn refp2 refn2 ck ckb c5 cb5 d5 vdd vss comparator
xcomp6 inp inn refp3 refn3 ck ckb c6 cb6 d6 vdd vss comparator

* estimated wire loads
cwire_ck ck vss 40f
cwire_ckb ckb vss 40f
cwire_inp inp vss 30f
cwire_inn inn vss 30f
cwire_refp1 refp1 vss 10f
cwire_refp2 refp2 vss 10f
cwire_refp3 refp3 vss 10f
cwire_refn1 refn1 vss 10f
cwire_refn2 refn2 vss 10f
cwire_refn3 refn3 vss 10f
cwire_vcm vcm vss 10f

.ends quantizer
