.subckt phase_buffer in out vreg vss

* INPUT STAGE
XP1 mid in vreg vreg sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, keeps the ring node light
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, keeps the ring node light

* OUTPUT STAGE
XP2 out mid vreg vreg sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the switch driver and the tap dummy
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the switch driver and the tap dummy

.ends phase_buffer
