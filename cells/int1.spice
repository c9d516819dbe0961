.subckt int1 inp inn sump sumn ampp ampn outp outn vcm ibias fast trim0 trim1 trim2 vdd vss

* input resistors
xrinp inp sump vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin, 10.0 kohm
xrinn inn sumn vss sky130_fd_pr__res_high_po w=1.41 l=42.21 $ rin, 10.0 kohm

* amplifier, common-mode sense on the network side
xamp sump sumn ampp ampn outp outn vcm ibias fast vdd vss ota1

* integrating capacitors c1
xc1p sump outn fast trim0 trim1 trim2 vdd vss capbank unit=0.78p
xc1n sumn outp fast trim0 trim1 trim2 vdd vss capbank unit=0.78p
.ends int1
