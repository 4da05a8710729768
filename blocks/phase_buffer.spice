.subckt phase_buffer in out vreg vss

* INPUT STAGE
* The rising edge of the ring node sets the phase, through XN1 alone, so XN1 carries the matching. A low
* threshold switches it lower on that edge, where the node is steeper. The gate area of XN1 and XP1 is what
* the ring node can carry while the top band still reaches 600 MHz at ss_hot.
XN1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um2 of gate, about 7 mV of threshold spread
XP1 mid in vreg vreg sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ restores mid for the falling edge, the rest of the ring node's share

* OUTPUT STAGE
* The output stage is held below what the load could take. With XP2 at 4/0.35 and XN2 at 2.5/0.15 the phase
* rose in about 100 ps (20 to 80 %) at ff_cold, the switch drivers then switched so fast that trap rejected
* about a fifth of the time steps, and the ff_cold benches ran past their limits.
XP2 out mid vreg vreg sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ rising phase edge into the switch driver, tap dummy and wire
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling edge does not sample, kept small to unload mid

.ends phase_buffer
