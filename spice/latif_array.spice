* ============================================================================
* latif_array.spice   Ladder, 16 comparators and 15 time comparators
* ============================================================================

.subckt latif_array in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ vrefp vrefn fast ckc con conb
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14
+ vdd vss

* Reference ladder
Xladder vrefp vrefn fast tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vdd vss latif_ladder

* Tail bias
* vt is vrefn through an RC of its own, so the tail gates' charge at every
* compare and reset edge lands on Cvt, not on the bottom reference and tap 0.
* The gates draw no DC current and the resistor drops nothing. 60 pF holds
* the dip at the start of a compare near 3.5 mV at tt, because a deeper dip
* moves the top interpolated thresholds down, and 15 ns lets vt recover well
* within the half period at 10 MS/s.
XRvt vt vrefn vss rhigh w=4u l=0.74u b=0
XCvt vt vss cap_cmim w=200u l=200u

* Slices
Xs0 in0 in1 tap0 tap1 ckc con conb vt th0 th1 rdy0 rdy1 tc0 vdd vss latif_slice
Xs1 in2 in3 tap2 tap3 ckc con conb vt th2 th3 rdy2 rdy3 tc2 vdd vss latif_slice
Xs2 in4 in5 tap4 tap5 ckc con conb vt th4 th5 rdy4 rdy5 tc4 vdd vss latif_slice
Xs3 in6 in7 tap6 tap7 ckc con conb vt th6 th7 rdy6 rdy7 tc6 vdd vss latif_slice
Xs4 in8 in9 tap8 tap9 ckc con conb vt th8 th9 rdy8 rdy9 tc8 vdd vss latif_slice
Xs5 in10 in11 tap10 tap11 ckc con conb vt th10 th11 rdy10 rdy11 tc10 vdd vss latif_slice
Xs6 in12 in13 tap12 tap13 ckc con conb vt th12 th13 rdy12 rdy13 tc12 vdd vss latif_slice
Xs7 in14 in15 tap14 tap15 ckc con conb vt th14 th15 rdy14 rdy15 tc14 vdd vss latif_slice

* Time comparators across the slice seams
Xt1 rdy1 rdy2 tc1 vdd vss latif_tcomp
Xt3 rdy3 rdy4 tc3 vdd vss latif_tcomp
Xt5 rdy5 rdy6 tc5 vdd vss latif_tcomp
Xt7 rdy7 rdy8 tc7 vdd vss latif_tcomp
Xt9 rdy9 rdy10 tc9 vdd vss latif_tcomp
Xt11 rdy11 rdy12 tc11 vdd vss latif_tcomp
Xt13 rdy13 rdy14 tc13 vdd vss latif_tcomp

* End dummies
* Comparators 0 and 15 see the same second NAND load as the others. The free
* input sits on vdd, the state of a neighbour that has already decided, so
* the dummy holds its state as the ready rises and adds no Miller load.
Xdlo vdd rdy0 dlo vdd vss latif_tcomp
Xdhi rdy15 vdd dhi vdd vss latif_tcomp

* Seam ready wires, equal to the wires inside a slice
Xw0 rdy0 vss cparasitic c=3f
Xw1 rdy1 vss cparasitic c=3f
Xw2 rdy2 vss cparasitic c=3f
Xw3 rdy3 vss cparasitic c=3f
Xw4 rdy4 vss cparasitic c=3f
Xw5 rdy5 vss cparasitic c=3f
Xw6 rdy6 vss cparasitic c=3f
Xw7 rdy7 vss cparasitic c=3f
Xw8 rdy8 vss cparasitic c=3f
Xw9 rdy9 vss cparasitic c=3f
Xw10 rdy10 vss cparasitic c=3f
Xw11 rdy11 vss cparasitic c=3f
Xw12 rdy12 vss cparasitic c=3f
Xw13 rdy13 vss cparasitic c=3f
Xw14 rdy14 vss cparasitic c=3f
Xw15 rdy15 vss cparasitic c=3f

* Time comparator outputs to the encoder
* The drawn latif_tcomp holds no wire beyond its own cell.
Xwtc0 tc0 vss cparasitic c=2f
Xwtc1 tc1 vss cparasitic c=2f
Xwtc2 tc2 vss cparasitic c=2f
Xwtc3 tc3 vss cparasitic c=2f
Xwtc4 tc4 vss cparasitic c=2f
Xwtc5 tc5 vss cparasitic c=2f
Xwtc6 tc6 vss cparasitic c=2f
Xwtc7 tc7 vss cparasitic c=2f
Xwtc8 tc8 vss cparasitic c=2f
Xwtc9 tc9 vss cparasitic c=2f
Xwtc10 tc10 vss cparasitic c=2f
Xwtc11 tc11 vss cparasitic c=2f
Xwtc12 tc12 vss cparasitic c=2f
Xwtc13 tc13 vss cparasitic c=2f
Xwtc14 tc14 vss cparasitic c=2f

* Reference and clock wires
Xwvt vt vss cparasitic c=40f
Xwck ckc vss cparasitic c=60f
Xwcon con vss cparasitic c=60f
Xwconb conb vss cparasitic c=60f
.ends latif_array
