* two devices drawn as fingers, one finger the other way round, a resistor and a capacitor
.subckt pair a b g d vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=7 w=5 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=7 ps=9 w=5 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.15
X3 d b s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=4 l=0.15
X4 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.18
X5 a b vss sky130_fd_pr__res_high_po_1p41 l=20.6
Cw0 d s 6.6e-15
.ends pair
