.subckt quantizer inp inn clk ip vcm d0 d1 d2 d3 d4 d5 d6 vdd vss

xclock clk ck ckb vdd vss clkbuf
xladder ip refp1 refp2 refp3 refn1 refn2 refn3 vcm vss ladder

* comparator k trips at (k - 3) LSB; below zero the taps swap
xcomp0 inp inn refn3 refp3 ck ckb d0 db0 vdd vss comparator
xcomp1 inp inn refn2 refp2 ck ckb d1 db1 vdd vss comparator
xcomp2 inp inn refn1 refp1 ck ckb d2 db2 vdd vss comparator
xcomp3 inp inn vcm vcm ck ckb d3 db3 vdd vss comparator
xcomp4 inp inn refp1 refn1 ck ckb d4 db4 vdd vss comparator
xcomp5 inp inn refp2 refn2 ck ckb d5 db5 vdd vss comparator
xcomp6 inp inn refp3 refn3 ck ckb d6 db6 vdd vss comparator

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
