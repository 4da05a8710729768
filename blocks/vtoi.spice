.subckt vtoi vreg vss vctl vlat

* DEGENERATED INPUT
XN1 mirror vctl source vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt, conducts at 0.6 V at every corner
XR1 source vss vss sky130_fd_pr__res_high_po W=0.35 L=5 $ about 5.6 kohm, light so the square law offsets the latch curve

* PMOS MIRROR
XP1 mirror mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, low VSG leaves the input in saturation
XP2 vlat mirror vreg vreg sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unity copy into the latch diode

* LATCH TAIL DIODE
XN2 vlat vlat vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ same L as the cell tails

.ends vtoi
