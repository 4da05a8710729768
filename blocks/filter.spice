.subckt filter vdd vss vref vctl force_lo force_mid force_hi

* LOOP FILTER
XR1 vctl vc1 vss sky130_fd_pr__res_high_po W=0.69 L=105 $ 50k, the pump's unit-current segment
XC1a vc1 vss sky130_fd_pr__cap_mim_m3_1 W=37.9 L=37.9 $ 2.9 pF, four make C1
XC1b vc1 vss sky130_fd_pr__cap_mim_m3_1 W=37.9 L=37.9 $ 2.9 pF
XC1c vc1 vss sky130_fd_pr__cap_mim_m3_1 W=37.9 L=37.9 $ 2.9 pF
XC1d vc1 vss sky130_fd_pr__cap_mim_m3_1 W=37.9 L=37.9 $ 2.9 pF
XC2 vctl vss sky130_fd_pr__cap_mim_m3_1 W=16.9 L=16.9 $ 0.58 pF

* FORCE LADDER
* 24 equal 20k units from vref: taps at 12/24, 17/24 and 22/24 of vref (0.6, 0.85 and 1.1 V at 1.2 V)
XRl1 vref lad1 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ 20k unit, 2.5 uA through the ladder
XRl2 lad1 tap_hi vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl3 tap_hi lad3 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl4 lad3 lad4 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl5 lad4 lad5 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl6 lad5 lad6 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl7 lad6 tap_mid vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl8 tap_mid lad8 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl9 lad8 lad9 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl10 lad9 lad10 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl11 lad10 lad11 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl12 lad11 tap_lo vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl13 tap_lo lad13 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl14 lad13 lad14 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl15 lad14 lad15 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl16 lad15 lad16 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl17 lad16 lad17 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl18 lad17 lad18 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl19 lad18 lad19 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl20 lad19 lad20 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl21 lad20 lad21 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl22 lad21 lad22 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl23 lad22 lad23 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRl24 lad23 vss vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit

* FORCE DECODE
Xnone force_lo force_mid force_hi vss vss vdd vdd force_none sky130_fd_sc_hd__nor3_1 $ smallest kit gate, static control
Xany force_none vss vss vdd vdd force_any sky130_fd_sc_hd__inv_1 $ smallest kit inverter, static control
Xlob force_lo vss vss vdd vdd force_lo_b sky130_fd_sc_hd__inv_1 $ smallest kit inverter, static control
Xmidb force_mid vss vss vdd vdd force_mid_b sky130_fd_sc_hd__inv_1 $ smallest kit inverter, static control
Xhib force_hi vss vss vdd vdd force_hi_b sky130_fd_sc_hd__inv_1 $ smallest kit inverter, static control

* TAP SELECT
XMslon tap_lo force_lo force_in vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only
XMslop tap_lo force_lo_b force_in vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only
XMsmidn tap_mid force_mid force_in vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only
XMsmidp tap_mid force_mid_b force_in vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only
XMshin tap_hi force_hi force_in vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only
XMship tap_hi force_hi_b force_in vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only

* BUFFER BIAS
XMben bias_top force_none vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias only while forcing
XRb1 bias_top bias_r1 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ five units, about 10 uA
XRb2 bias_r1 bias_r2 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRb3 bias_r2 bias_r3 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRb4 bias_r3 bias_r4 vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XRb5 bias_r4 bias_n vss sky130_fd_pr__res_high_po W=0.69 L=42 $ unit
XMbd bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias diode
XMboff bias_n force_any_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the tail off
Xanyb force_any vss vss vdd vdd force_any_b sky130_fd_sc_hd__inv_1 $ smallest kit inverter, static control

* FORCE BUFFER
* Symmetric OTA with 1:4 output mirrors, which slew C1 at about four times the tail current. The load capacitance is its only compensation.
XMtail buf_tail bias_n vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the bias current for slew
XMia buf_a vforce buf_tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for inputs down to 0.6 V
XMib buf_b force_in buf_tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for inputs down to 0.6 V
XMla buf_a buf_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold keeps the input pair saturated at the hi tap
XMlb buf_b buf_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold keeps the input pair saturated at the hi tap
XMoa buf_m buf_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 1:4 copy
XMob vforce buf_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 1:4 copy, sources the output
XMmd buf_m buf_m vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode
XMmo vforce buf_m vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks the output
* Clamp the output mirrors hard off while idle to keep their leakage out of vforce.
XMca buf_a force_any vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle clamp
XMcb buf_b force_any vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle clamp
XMcm buf_m force_none vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle clamp

* IDLE FOLLOWER
* While no force is asserted, vforce follows vc1 and carries the bodies of the force switches, so their
* junctions on vc1 and vctl sit within the follower's offset of zero bias. The follower has two stages
* for an offset under 0.5 mV over the window. With bodies at the rails they
* leak about 100 pA into the filter at ss and 125 C, and a floating vforce rises to 1.54 V and adds 3 nA
* through the off lvt switches.
XRfb vdd follow_r vss sky130_fd_pr__res_high_po W=0.35 L=1073 $ 1 Mohm, about 1 uA always on
XMfbd follow_r follow_r vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias diode
XMft follow_t follow_r vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA tail
XMfi1 follow_s vc1 follow_t vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate only on vc1, low threshold for 0.6 V
XMfi2 follow_d vforce follow_t vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feedback side
XMfl1 follow_d follow_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XMfl2 follow_s follow_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
XMfs follow_o follow_s vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second stage, 4x the mirror density
XMfk follow_o follow_r vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, balances XMfs at follow_s = follow_d
XRfz follow_s follow_z vss sky130_fd_pr__res_high_po W=0.69 L=52.5 $ 25k, near 1/gm of XMfs
XCfc follow_z follow_o sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 $ 0.3 pF Miller
XMfon follow_o force_none vforce vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ connects the follower while idle
XMfop follow_o force_any vforce vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ connects the follower while idle

* SWITCH TUB
* The four force switches sit in one deep n-well tied to vforce, the NMOS in an isolated p-well on the same node.
XDtub vss vforce sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80 $ tub to substrate, 20 x 20 um

* FORCE SWITCHES
XMfcn vforce force_any vctl vforce sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vctl side carries only C2
XMfcp vforce force_none vctl vforce sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, conducts at the hi tap, shortest lvt bin
XMf1n vforce force_any vc1 vforce sky130_fd_pr__nfet_01v8 W=10 L=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ under 1 kohm into C1 at the lo tap
XMf1p vforce force_none vc1 vforce sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold, under 1 kohm into C1 at the hi tap

.ends filter
