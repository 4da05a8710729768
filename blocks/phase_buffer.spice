.subckt phase_buffer in mid out vreg vss

* INPUT STAGE
* The rising edge of the ring node sets the phase, through XN1 alone, so XN1 carries the matching. A low
* threshold switches it lower on that edge, where the node is steeper. The gate area of XN1 and XP1 is what
* the ring node can carry while the top band still reaches 600 MHz at ss_hot.
XN1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um2 of gate, about 7 mV of threshold spread
XP1 mid in vreg vreg sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ restores mid for the falling edge, the rest of the ring node's share

* OUTPUT STAGE
* The output stage restores the edge that the inner ring spreads. mid is brought out to that ring.
XP2 out mid vreg vreg sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ rising phase edge into the switch driver, tap dummy, wire and output ring
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt and wide, so that it holds the phase low against its neighbours through the output ring

.ends phase_buffer
