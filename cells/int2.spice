.subckt int2 inp inn sump sumn ampp ampn outp outn vcm ibias fast trim0 trim1 trim2 vdd vss

* input resistors
* R2 and Rz are a third of their first values and C2 three times its own, which keeps every
* coefficient and puts the summing-node pole three times higher.
xr2p inp sump vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ r2, 4.00 kohm for c = 1 with 1.5625 pf
xr2n inn sumn vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ r2, 4.00 kohm for c = 1 with 1.5625 pf

* amplifier, common-mode sense on the network side
* The amplifier keeps its fast-mode bias in both modes, so its mode pin stays high and Rs, Cm1 and
* Cm2 keep the values that match that bias.
xamp sump sumn ampp ampn outp outn vcm ibias vdd vdd vss ota2

* integrating capacitors c2 in series with rz
* Rz is drawn 46 ohm short of 4.50 kohm, the capacitor bank's switch resistance at tt. The bank's
* switches also put about 0.55 pF on zp in fast mode (1.2 pF in slow mode). The direct step's charge
* into that node comes through Rz, so the step sees 6.06 kohm in fast mode and 5.35 kohm in slow mode
* at tt, and the DAC2 units are scaled down for it.
xc2p sump zp fast trim0 trim1 trim2 vdd vss capbank unit=1.5625p
xrzp zp outn vss sky130_fd_pr__res_high_po w=1.41 l=18.13 $ rz less the switch resistance
xc2n sumn zn fast trim0 trim1 trim2 vdd vss capbank unit=1.5625p
xrzn zn outp vss sky130_fd_pr__res_high_po w=1.41 l=18.13 $ rz less the switch resistance

* estimated wire loads
csump sump vss 20f
csumn sumn vss 20f
campp ampp vss 30f
campn ampn vss 30f
coutp outp vss 30f
coutn outn vss 30f
.ends int2
