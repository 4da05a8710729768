.subckt bias vdd vss en bypass vref vref_ldo ib_ldo ib_pump ib_vtoi

* CONTROL INVERTERS
XMe1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
XMe2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
XMe3 bypass_b bypass vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
XMe4 bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* START-UP
* The start node is pulled low by a weak long pair and pulled high by a copy of
* the core current, so the kick device turns off once the core runs.
XMs1 start en start_mid vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down, about 2 uA
XMs2 start_mid en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stacked, L=20 misbehaves hot at ss
XMs3 start vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x XMd, overrides the pull-down
XMs4 vbn start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ kick into the NMOS diode, wide for the large XM1 and XM2 gates
XMs5 start en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the kick off while disabled

* POWER-DOWN
XMo1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
XMo2 vbn en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch

* BETA MULTIPLIER
* Many fingers of the old 4/1 mirror unit in parallel, lightly degenerated, set
* the match. The fingers keep the unit's channel-length modulation, which gives
* vref its supply and process slopes, and XM1, XM6 and the core resistors are
* fitted so that vref and VREG keep their old values at every corner and over
* temperature.
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=82.8 L=6.2 ad=24.01 as=24.01 pd=166.2 ps=166.2 $ unit at the old 10/1 density, long for matching and for vref's curvature
XM2 vbp vbn vsrc vss sky130_fd_pr__nfet_01v8 W=331.2 L=6.2 nf=4 ad=48.02 as=48.02 pd=332.4 ps=332.4 $ four units, K = 4
XRs vsrc vss vss sky130_fd_pr__res_high_po w=2 l=39.47 $ 6.4 kohm sets 9.4 uA, wide for matching
XM3 vbp vbp source3 vdd sky130_fd_pr__pfet_01v8_lvt W=256 L=1 nf=64 ad=37.12 as=37.12 pd=274.6 ps=274.6 $ 64 fingers of the old 4/1, 0.68 mV sigma, L = 1 keeps the supply and process slopes
XR3 vdd source3 vss sky130_fd_pr__res_high_po w=2 l=18.91 $ 3.1 kohm, 29 mV cuts the current error of a threshold step by a third
XM4 vbn vbp source4 vdd sky130_fd_pr__pfet_01v8_lvt W=256 L=1 nf=64 ad=37.12 as=37.12 pd=274.6 ps=274.6 $ matches XM3
XR4 vdd source4 vss sky130_fd_pr__res_high_po w=2 l=18.91 $ matches XR3

* REFERENCE CORE
* vref = 1.51 x VGS + I x R2. The VGS multiplier steepens the negative slope
* enough to cancel the PTAT drop on R2 over temperature.
XM5 vcore vbp source5 vdd sky130_fd_pr__pfet_01v8_lvt W=256 L=1 nf=64 ad=37.12 as=37.12 pd=274.6 ps=274.6 $ one unit, copies the loop current into the core
XR5 vdd source5 vss sky130_fd_pr__res_high_po w=2 l=18.91 $ matches XR3
XR2 vcore vdiode vss sky130_fd_pr__res_high_po w=1 l=68.63 $ 22 kohm PTAT drop
XRa vdiode vgate vss sky130_fd_pr__res_high_po w=1 l=298.34 $ 97 kohm, multiplier top
XRb vgate vss vss sky130_fd_pr__res_high_po w=1 l=589.25 $ 191 kohm, multiplier bottom, trims vref to the old value
XM6 vdiode vgate vss vss sky130_fd_pr__nfet_01v8 W=10.8 L=1.3 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ density and L set vref's curvature over temperature

* VREF BUFFER
XMb1 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=70 L=1 nf=2 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 24 uA tail, short since its current needs no accuracy
XMb2 stage1 vcore tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input pair, 0.37 mV sigma
XMb3 mirror vref tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input pair, 0.37 mV sigma
XMb4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, L = 2 keeps its pole above the crossover
XMb5 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, L = 2 keeps its pole above the crossover
XMb6 vref stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=17 L=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ sources the 200 kohm load
XMb7 vref vbn vss vss sky130_fd_pr__nfet_01v8 W=70 L=1 nf=2 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 26 uA sink, short since its current needs no accuracy
XRz stage1 vzero vss sky130_fd_pr__res_high_po w=1 l=30 $ 10 kohm moves the zero left
XCc vzero vref sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller
XMo3 stage1 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output stage off
XMo4 vref en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ vref to ground

* CURRENT OUTPUTS
* The outputs and the start-up copy hang on their own small diode, so the
* large matched mirror gates stay off vbp and the bias settles in about 0.5 us.
XMc vbo vbn vss vss sky130_fd_pr__nfet_01v8 W=46.37 L=6.2 ad=13.45 as=13.45 pd=93.32 ps=93.32 $ copy of the loop current into the output reference
XMd vbo vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ old core unit, so the outputs keep their old ratio
XMi1 ib_ldo vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x XMd, about 11 uA
XMi2 ib_pump vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x XMd, about 11 uA
XMi3 ib_vtoi vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x XMd, about 11 uA

* VREF_LDO FILTER
* The gate pair shorts the 1 Mohm resistor while bypass is high. Without it the
* 20 us time constant needs about 90 us to settle to 1 %.
XRf vref vref_ldo vss sky130_fd_pr__res_high_po w=0.35 l=1073 $ 1.0 Mohm, corner near 8 kHz
XMt1 vref_ldo bypass vref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass switch
XMt2 vref_ldo bypass_b vref vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries most of it at 1.17 V
XCf1 vref_ldo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
XCf2 vref_ldo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
XCf3 vref_ldo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
XCf4 vref_ldo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF

.ends bias
