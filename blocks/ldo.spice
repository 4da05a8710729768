.subckt ldo vdd vss en vref ib vreg
Xcore vdd vss en vref ib vreg vreg ldo_core
.ends ldo

* The divider top is a separate port so that a bench can open the main loop
* there while the compensation capacitor stays on vreg.
.subckt ldo_core vdd vss en vref ib vreg vsense

* CONTROL INVERTER
XMe1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
XMe2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* BIAS
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes 10.9 uA, long L for low mirror noise
XMb1 ib en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ grounds the mirrors while off
XMb2 pbias ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1x
XMb3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference for XMb4
XMb4 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x into the cascode bias
XMb5 vcas vcas vstack vss sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sets vcas near 1.45 V
XMb6 vstack vstack vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMb5
XMb7 vss ib vss vss sky130_fd_pr__nfet_01v8 W=60 L=10 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 5 pF filters bias noise on the mirrors
XMb8 vss vcas vss vss sky130_fd_pr__nfet_01v8 W=120 L=10 nf=12 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ 10 pF, vcas noise dominated at 10 MHz

* ERROR AMPLIFIER
* Keep the cascode-bias diodes wide enough for XMb4 to saturate. A triode XMb4
* put a third of the supply ripple on vcas and the pass gate.
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x, 22 uA tail
XMi1 cas1 fb tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area for flicker
XMi2 cas2 vref tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area for flicker
XMx1 cas1 ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3x extra for cascode gm
XMx2 cas2 ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3x extra for cascode gm
XMk1 mirror vcas cas1 vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low VGS
XMk2 gate vcas cas2 vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ takes the Cc current
XMl1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries 40 uA at ss hot
XMl2 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gate load referred to vdd

* COMPENSATION
* Cc returns to the cascode source, not the gate, so the gate keeps following
* vdd and the right-half-plane zero is removed.
XCc vreg cas2 sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF, PM above 45 deg at 0.1 mA

* PASS DEVICE
XMoff gate en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pass device off
XMp vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=960 L=1 nf=96 ad=139.2 as=139.2 pd=987.8 ps=987.8 $ W/L near 1000 for dropout, L=1 for gds

* FEEDBACK DIVIDER
XRt vsense fb vss sky130_fd_pr__res_high_po w=1 l=14.5 $ 5.1 kohm
XRb fb vss vss sky130_fd_pr__res_high_po w=1 l=100 $ 32.9 kohm, VREG = 1.155 x vref

* DECOUPLING
XMdec vss vreg vss vss sky130_fd_pr__nfet_01v8 W=4800 L=10 nf=480 ad=696 as=696 pd=4939 ps=4939 $ about 400 pF

.ends ldo_core
