.subckt int2 inp inn sump sumn ampp ampn outp outn vcm ibias fast trim0 trim1 trim2 vdd vss

* input resistors
xr2p inp sump vss sky130_fd_pr__res_high_po w=1.41 l=55.24 $ r2, 13.0 kohm
xr2n inn sumn vss sky130_fd_pr__res_high_po w=1.41 l=55.24 $ r2, 13.0 kohm

* amplifier, common-mode sense on the network side
xamp sump sumn ampp ampn outp outn vcm ibias fast vdd vss ota2

* integrating capacitors c2 in series with rz
* Rz is drawn 150 ohm short of 12.2 kohm, the capacitor bank's switch resistance at tt.
xc2p sump zp fast trim0 trim1 trim2 vdd vss capbank unit=0.48p
xrzp zp outn vss sky130_fd_pr__res_high_po w=1.41 l=51.11 $ rz less the switch resistance
xc2n sumn zn fast trim0 trim1 trim2 vdd vss capbank unit=0.48p
xrzn zn outp vss sky130_fd_pr__res_high_po w=1.41 l=51.11 $ rz less the switch resistance

* estimated wire loads
csump sump vss 20f
csumn sumn vss 20f
campp ampp vss 30f
campn ampn vss 30f
coutp outp vss 30f
coutn outn vss 30f
.ends int2
