.subckt switch_driver in vreg vss

XP1 out in vreg vreg sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sized for 20 fF at the input
XN1 out in vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sized for 20 fF at the input
Cwire out vss 5f $ estimated wire load to the sampling switch

.ends switch_driver
