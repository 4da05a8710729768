.subckt ring_cell inp inn sp sn outp outn bn0 bn1 bn2 bn3 bn4 vlat start vreg vss

* MAIN LOOP PAIR
XN1 outn inp vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.15 ad=1.12 as=0.812 pd=6.62 ps=6.18 $ Lmin, sets the top band with its headroom at ss_hot; outn drain drawn 0.22 um wider (ad +0.31, pd +0.44) to match the start clamp's drain and overlap on outp
XN2 outp inn vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ Lmin, sets the top band with its headroom at ss_hot

* SECONDARY LOOP PAIR
* Every PMOS on VREG is lvt. The standard PMOS has |VTH| near 1.1 V and would barely conduct from 1.35 V.
XP3 outn sp vreg vreg sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lifts band 0 so that its step fits 2.2 times in its fine span
XP4 outp sn vreg vreg sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lifts band 0 so that its step fits 2.2 times in its fine span

* LATCH AND TAIL
XN4 outn outp latch vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets the fine span with the tail current
XN5 outp outn latch vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets the fine span with the tail current
XN3 latch vlat vss vss sky130_fd_pr__nfet_01v8 W=9 L=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 3.2x the V-to-I diode, restores the fine span

* BAND LOADS
* A load is on with its gate at 0 V. With the gate at 1.8 V its VSG is -0.45 V, so it is off without a level shifter.
XLP0 outp bn0 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest lvt, long for a small step
XLP1 outp bn1 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.85 nf=2 ad=0.1218 as=0.1218 pd=2.26 ps=2.26 $ 2 unit fingers, matches the unit
XLP2 outp bn2 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.85 nf=4 ad=0.2436 as=0.2436 pd=3.94 ps=3.94 $ 4 unit fingers, matches the unit
XLP3 outp bn3 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.85 nf=8 ad=0.4872 as=0.4872 pd=7.3 ps=7.3 $ 8 unit fingers, matches the unit
XLP4 outp bn4 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.85 nf=16 ad=0.9744 as=0.9744 pd=14.02 ps=14.02 $ 16 unit fingers, matches the unit
XLN0 outn bn0 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest lvt, long for a small step
XLN1 outn bn1 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.85 nf=2 ad=0.1218 as=0.1218 pd=2.26 ps=2.26 $ 2 unit fingers, matches the unit
XLN2 outn bn2 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.85 nf=4 ad=0.2436 as=0.2436 pd=3.94 ps=3.94 $ 4 unit fingers, matches the unit
XLN3 outn bn3 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.85 nf=8 ad=0.4872 as=0.4872 pd=7.3 ps=7.3 $ 8 unit fingers, matches the unit
XLN4 outn bn4 vreg vreg sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.85 nf=16 ad=0.9744 as=0.9744 pd=14.02 ps=14.02 $ 16 unit fingers, matches the unit

* START CLAMP
XN6 outp start vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unbalances the cell while start is high

.ends ring_cell
