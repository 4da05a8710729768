* Device areas in um2 at the end of each line
.subckt unit a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 $ 1
XM2 a b vss vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.25 nf=2 $ 1, W is the total of both fingers
XR1 a b vss sky130_fd_pr__res_high_po w=0.5 l=10 $ 5
.ends unit

.subckt stack a vss
XMc vss a vss vss sky130_fd_pr__nfet_01v8 W=20 L=5 $ 100, a MOS capacitor
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=12 $ 120, over XMc
XC2 a vss sky130_fd_pr__cap_mim_m3_2 w=10 l=8 $ 80, over XC1
.ends stack

.subckt top a b vdd vss
Xu1 a b vss unit
Xu2 b a vss unit
Xs a vss stack
XD vss tub sky130_fd_pr__model__parasitic__diode_ps2dn area=30 perim=22 $ 30
XM3 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=3 $ 3
Xinv a vss vss vdd vdd b sky130_fd_sc_hd__inv_1 $ Liberty area
Cw a vss 2f $ wire load, no area
.ends top
