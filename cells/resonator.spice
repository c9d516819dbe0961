.subckt resonator inp inn outp outn vss

* Each side is five equal segments in series, because the kit's model puts half of a resistor's
* capacitance at each end and one long device would show none of the line's phase. Five segments of
* 193 um measure 964.9 kohm and 34 fF at tt in a scratch .op and .ac deck, and the line then lags
* 17.9 degrees at 2.32 MHz against 19.1 degrees for twenty segments.

* positive side
xrp0 inp p1 vss sky130_fd_pr__res_high_po w=0.35 l=193 $ rres, 965 kohm a side for 0.58 of the band edge
xrp1 p1 p2 vss sky130_fd_pr__res_high_po w=0.35 l=193 $ narrowest generator width keeps the line short
xrp2 p2 p3 vss sky130_fd_pr__res_high_po w=0.35 l=193
xrp3 p3 p4 vss sky130_fd_pr__res_high_po w=0.35 l=193
xrp4 p4 outp vss sky130_fd_pr__res_high_po w=0.35 l=193

* negative side
xrn0 inn n1 vss sky130_fd_pr__res_high_po w=0.35 l=193 $ rres, 965 kohm a side for 0.58 of the band edge
xrn1 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=193 $ narrowest generator width keeps the line short
xrn2 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=193
xrn3 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=193
xrn4 n4 outn vss sky130_fd_pr__res_high_po w=0.35 l=193

* estimated edge capacitance
* The kit's model carries the area capacitance alone. The 55 aF/um edge term of Magic's extraction
* rules adds 21 fF a segment, half at each end, for 140 fF a side in all.
cpin inp vss 10.7f
cp1 p1 vss 21.3f
cp2 p2 vss 21.3f
cp3 p3 vss 21.3f
cp4 p4 vss 21.3f
cpout outp vss 10.7f
cnin inn vss 10.7f
cn1 n1 vss 21.3f
cn2 n2 vss 21.3f
cn3 n3 vss 21.3f
cn4 n4 vss 21.3f
cnout outn vss 10.7f
.ends resonator
