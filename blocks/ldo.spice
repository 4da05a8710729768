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
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1x, 11 uA floor keeps light load stable
XMi1 cas1 fb tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area for flicker
XMi2 cas2 vref tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large area for flicker
XMx1 cas1 ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3x extra for cascode gm
XMx2 cas2 ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3x extra for cascode gm
XMk1 mirror vcas cas1 vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low VGS
XMk2 gate vcas cas2 vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ takes the Cc current
* At light load and 125 C the pass gate sits only 0.3 V below vdd. A narrower
* load fell into triode there and let VREG rise by 100 mV.
XMl1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ Vdsat 0.22 V at 42 uA, ss hot, light load
XMl2 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ gate load referred to vdd

* LOAD-TRACKING TAIL
* A 1:100 copy of the pass device adds about 50 uA of tail for each mA of load, so
* the loop is fast at the ring's current and stays stable near no load.
XMr adapt gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=90 L=1.35 nf=9 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ nine of the pass device's fingers
XMad adapt adapt vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMb0
XMat tail adapt vss vss sky130_fd_pr__nfet_01v8 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 5x, about 150 uA at 3 mA

* COMPENSATION
* Cc returns to the cascode source, not the gate, so the gate keeps following
* vdd and the right-half-plane zero is removed.
XCc vreg cas2 sky130_fd_pr__cap_mim_m3_1 w=140 l=140 $ 39 pF, PM 48 deg or more from 0.1 to 4.5 mA

* PASS DEVICE
XMoff gate en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pass device off
XMp vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=9000 L=1.35 nf=900 ad=1305 as=1305 pd=9261 ps=9261 $ Vdsat 0.17 V at 3 mA from 1.70 to 1.41 V ss hot, wide and L=1.35 for low gds

* FEEDBACK DIVIDER
XRt vsense fb vss sky130_fd_pr__res_high_po w=1 l=14.5 $ 5.1 kohm
XRb fb vss vss sky130_fd_pr__res_high_po w=1 l=100 $ 32.9 kohm, VREG = 1.155 x vref

* DECOUPLING
* The pass device's drain conductance against this capacitance sets the supply
* rejection at 10 MHz, so both MIM layers are stacked over the MOS capacitor.
XMdec vss vreg vss vss sky130_fd_pr__nfet_01v8 W=7000 L=10 nf=700 ad=1015 as=1015 pd=7203 ps=7203 $ about 580 pF
XCd1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, placed over XMdec
XCd2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, placed over XMdec
XCd3 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, placed over XMdec
XCd4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, placed over XMdec
XCd5 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, placed over XMdec
XCd6 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, placed over XMdec
XCd7 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, placed over XMdec
XCe1 vreg vss sky130_fd_pr__cap_mim_m3_2 w=100 l=100 $ 20 pF, placed over XCd1
XCe2 vreg vss sky130_fd_pr__cap_mim_m3_2 w=100 l=100 $ 20 pF, placed over XCd2
XCe3 vreg vss sky130_fd_pr__cap_mim_m3_2 w=100 l=100 $ 20 pF, placed over XCd3
XCe4 vreg vss sky130_fd_pr__cap_mim_m3_2 w=100 l=100 $ 20 pF, placed over XCd4
XCe5 vreg vss sky130_fd_pr__cap_mim_m3_2 w=100 l=100 $ 20 pF, placed over XCd5
XCe6 vreg vss sky130_fd_pr__cap_mim_m3_2 w=100 l=100 $ 20 pF, placed over XCd6
XCe7 vreg vss sky130_fd_pr__cap_mim_m3_2 w=100 l=100 $ 20 pF, placed over XCd7

.ends ldo_core
