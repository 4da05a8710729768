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
XMs3 start vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x core copy overrides the pull-down
XMs4 vbn start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ kick into the NMOS diode
XMs5 start en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the kick off while disabled

* POWER-DOWN
XMo1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
XMo2 vbn en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch

* BETA MULTIPLIER
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, weak inversion at 5.4 uA
XM2 vbp vbn vsrc vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ four units, K = 4
XRs vsrc vss vss sky130_fd_pr__res_high_po w=1 l=30 $ 10.1 kohm sets 5.4 uA
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.71 V
XM4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM3

* REFERENCE CORE
* vref = 1.46 x VGS + I x R2. The VGS multiplier steepens the negative slope
* enough to cancel the PTAT drop on R2 over temperature.
XM5 vcore vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x core current
XR2 vcore vdiode vss sky130_fd_pr__res_high_po w=1 l=90 $ 29.6 kohm PTAT drop
XRa vdiode vgate vss sky130_fd_pr__res_high_po w=1 l=210 $ 68.6 kohm, multiplier top
XRb vgate vss vss sky130_fd_pr__res_high_po w=1 l=460 $ 150 kohm, multiplier bottom
XM6 vdiode vgate vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a steep VGS slope

* VREF BUFFER
XMb1 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 11 uA tail
XMb2 stage1 vcore tail vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input pair
XMb3 mirror vref tail vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input pair
XMb4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMb5 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMb6 vref stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sources the 200 kohm load
XMb7 vref vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 11 uA sink
XRz stage1 vzero vss sky130_fd_pr__res_high_po w=1 l=30 $ 10 kohm moves the zero left
XCc vzero vref sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller
XMo3 stage1 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output stage off
XMo4 vref en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ vref to ground

* CURRENT OUTPUTS
XMi1 ib_ldo vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x core, 10.9 uA
XMi2 ib_pump vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x core, 10.9 uA
XMi3 ib_vtoi vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x core, 10.9 uA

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
