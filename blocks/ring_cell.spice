.subckt ring_cell inp inn sp sn outp outn bn0 bn1 bn2 bn3 bn4 vlat start vreg vss

* MAIN LOOP PAIR
XN1 outn inp vss vss sky130_fd_pr__nfet_01v8 W=3.8 L=0.15 nf=4 ad=0.551 as=0.827 pd=8.18 ps=8.18 $ Lmin, four fingers; gain against the loads at ff_cold with the latch weak
XN2 outp inn vss vss sky130_fd_pr__nfet_01v8 W=3.8 L=0.15 nf=4 ad=0.551 as=0.827 pd=8.18 ps=8.18 $ Lmin, four fingers; gain against the loads at ff_cold with the latch weak

* SECONDARY LOOP PAIR
* Every PMOS on VREG is lvt. The standard PMOS has |VTH| near 1.1 V and would barely conduct from 1.35 V.
XP3 outn sp vreg vreg sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lifts band 0 so that its step fits 2.2 times in its fine span
XP4 outp sn vreg vreg sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lifts band 0 so that its step fits 2.2 times in its fine span

* LATCH AND TAIL
XN4 outn outp latch vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets the fine span with the tail current
XN5 outp outn latch vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets the fine span with the tail current
XN3 latch vlat vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=8 ad=1.74 as=2.175 pd=24.58 ps=24.58 $ 4.3x the V-to-I diode, keeps Kvco and the fine span against the stronger loads

* BAND LOADS
* A load is on with its gate at 0 V. With the gate at 1.8 V its VSG is -0.45 V, so it is off without a level shifter.
XLP0 outp bn0 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest lvt; 0.65 um sets the step, and a longer gate loads the top band at ss_hot
XLP1 outp bn1 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.65 nf=2 ad=0.1218 as=0.1218 pd=2.26 ps=2.26 $ 2 unit fingers, matches the unit
XLP2 outp bn2 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.65 nf=4 ad=0.2436 as=0.2436 pd=3.94 ps=3.94 $ 4 unit fingers, matches the unit
XLP3 outp bn3 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.65 nf=8 ad=0.4872 as=0.4872 pd=7.3 ps=7.3 $ 8 unit fingers, matches the unit
XLP4 outp bn4 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.65 nf=16 ad=0.9744 as=0.9744 pd=14.02 ps=14.02 $ 16 unit fingers, matches the unit
XLN0 outn bn0 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest lvt; 0.65 um sets the step, and a longer gate loads the top band at ss_hot
XLN1 outn bn1 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.65 nf=2 ad=0.1218 as=0.1218 pd=2.26 ps=2.26 $ 2 unit fingers, matches the unit
XLN2 outn bn2 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.65 nf=4 ad=0.2436 as=0.2436 pd=3.94 ps=3.94 $ 4 unit fingers, matches the unit
XLN3 outn bn3 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.65 nf=8 ad=0.4872 as=0.4872 pd=7.3 ps=7.3 $ 8 unit fingers, matches the unit
XLN4 outn bn4 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.65 nf=16 ad=0.9744 as=0.9744 pd=14.02 ps=14.02 $ 16 unit fingers, matches the unit

* START CLAMP
XN6 outp start vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ holds outp low against all 31 loads, else the ring leaves start in the alternating common-mode state

.ends ring_cell
