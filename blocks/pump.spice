.subckt pump vdd vss en up dn t0 t1 t2 t3 t4 vref ib vctl

* ENABLE AND TRIM INVERTERS
Xenb en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1 $ smallest kit inverter, static control
Xt0b t0 vss vss vdd vdd t0_b sky130_fd_sc_hd__inv_1 $ smallest kit inverter, static trim bit
Xt1b t1 vss vss vdd vdd t1_b sky130_fd_sc_hd__inv_1 $ smallest kit inverter, static trim bit
Xt2b t2 vss vss vdd vdd t2_b sky130_fd_sc_hd__inv_1 $ smallest kit inverter, static trim bit
Xt3b t3 vss vss vdd vdd t3_b sky130_fd_sc_hd__inv_1 $ smallest kit inverter, static trim bit
Xt4b t4 vss vss vdd vdd t4_b sky130_fd_sc_hd__inv_1 $ smallest kit inverter, static trim bit

* AMPLIFIER BIAS FROM IB
XMnb ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ib diode, long for matching
XMnboff ib en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls ib low when disabled
XMtail1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of ib for the vref/R amplifier
XMpcas pcas ib vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of ib for the PMOS cascode bias

* VREF ACROSS R
XMa1 amp1_d unit_x tail1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, sense side
XMa2 pbias vref tail1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, reference side
XMa3 amp1_d amp1_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for input pair headroom at 1.71 V
XMa4 pbias amp1_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for input pair headroom at 1.71 V
XMp0 p0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ ten unit fingers for the 1:10 mirror
XMpc0 unit_x pcas p0 vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ cascode, same density as the legs
XRu0 unit_x unit_r1 vss sky130_fd_pr__res_high_po W=0.69 L=105 $ 50k, the filter resistor's own segment
XRu1 unit_r1 unit_r2 vss sky130_fd_pr__res_high_po W=0.69 L=105 $ 50k
XRu2 unit_r2 unit_r3 vss sky130_fd_pr__res_high_po W=0.69 L=105 $ 50k
XRu3 unit_r3 vss vss sky130_fd_pr__res_high_po W=0.69 L=105 $ 50k
XMcomp vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ compensation, dominant pole on pbias
XMpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sources off when disabled

* REPLICA BIAS
* Eight units into a wide diode. A copy of ib left the replica's tail in triode at vctl 0.6 V.
XMrbp rep_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ eight unit fingers
XMrbd rep_bias rep_bias vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low density for a low tail Vdsat
XMrboff rep_bias en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the replica off when disabled
XMtail2 rep_tail rep_bias vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ two diodes, about 9 uA

* CASCODE BIASES
XMpcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low density sets pcas below pbias
XMncf ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ two units feed the NMOS cascode bias
XMncd ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low density sets ncas above nbias
XMncoff ncas en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls ncas low when disabled

* NMOS MASTER
XMpn pn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ ten units into the NMOS master
XMpnc nbias pcas pn vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ cascode
XMnc0 nbias ncas n0 vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=10 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ cascode
XMn0 n0 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=10 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ ten unit fingers, 1:10 mirror
XMnoff nbias en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sinks off when disabled

* UP SOURCE LEGS
XMu8 u8_s pbias vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ fixed eight unit fingers
XMu8c up_src pcas u8_s vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ cascode
XMu0 u0_s pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit finger
XMu0c u0_c pcas u0_s vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XMu0t up_src t0_b u0_c vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch
XMu1 u1_s pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 2 unit fingers
XMu1c u1_c pcas u1_s vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ cascode
XMu1t up_src t1_b u1_c vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch
XMu2 u2_s pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 4 unit fingers
XMu2c u2_c pcas u2_s vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ cascode
XMu2t up_src t2_b u2_c vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch
XMu3 u3_s pbias vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 8 unit fingers
XMu3c u3_c pcas u3_s vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ cascode
XMu3t up_src t3_b u3_c vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch
XMu4 u4_s pbias vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=16 ad=5.22 as=5.22 pd=41.22 ps=41.22 $ 16 unit fingers
XMu4c u4_c pcas u4_s vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=16 ad=5.22 as=5.22 pd=41.22 ps=41.22 $ cascode
XMu4t up_src t4_b u4_c vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim switch

* DOWN SINK LEGS
XMd8c dn_src ncas d8_s vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=8 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ cascode
XMd8 d8_s nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=8 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ fixed eight unit fingers
XMd0t dn_src t0 d0_c vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trim switch
XMd0c d0_c ncas d0_s vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XMd0 d0_s nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit finger
XMd1t dn_src t1 d1_c vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trim switch
XMd1c d1_c ncas d1_s vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ cascode
XMd1 d1_s nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2 unit fingers
XMd2t dn_src t2 d2_c vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trim switch
XMd2c d2_c ncas d2_s vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=4 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ cascode
XMd2 d2_s nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=4 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ 4 unit fingers
XMd3t dn_src t3 d3_c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim switch
XMd3c d3_c ncas d3_s vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=8 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ cascode
XMd3 d3_s nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=8 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ 8 unit fingers
XMd4t dn_src t4 d4_c vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim switch
XMd4c d4_c ncas d4_s vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=16 ad=2.61 as=2.61 pd=23.22 ps=23.22 $ cascode
XMd4 d4_s nbias vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=16 ad=2.61 as=2.61 pd=23.22 ps=23.22 $ 16 unit fingers

* STEERING DRIVERS
* Each pair is driven by two identical inverters, so its window opens and closes on like edges and the
* switch threshold, which moves with vctl, drops out. The inverters take their inputs from an inverter
* and a pass gate of matched delay.
Xupa up vss vss vdd vdd up_a sky130_fd_sc_hd__inv_1 $ smallest kit inverter, its delay matched by the pass gate
XMupqn up vdd up_q vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, matches the inverter delay
XMupqp up vss up_q vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMukn1 up_q up_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as strong as the pass gate, so the pair crosses at mid-rail
XMukp1 up_q up_a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as strong as the pass gate
XMukn2 up_a up_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as strong as the pass gate
XMukp2 up_a up_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as strong as the pass gate
Xupp up_a vss vss vdd vdd up_p sky130_fd_sc_hd__inv_2 $ double drive for the W 8 switch gate
Xupb up_q vss vss vdd vdd up_b sky130_fd_sc_hd__inv_2 $ double drive for the W 8 switch gate
Xdna dn vss vss vdd vdd dn_a sky130_fd_sc_hd__inv_1 $ smallest kit inverter, its delay matched by the pass gate
XMdnqn dn vdd dn_q vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, matches the inverter delay
XMdnqp dn vss dn_q vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
XMdkn1 dn_q dn_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as strong as the pass gate, so the pair crosses at mid-rail
XMdkp1 dn_q dn_a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as strong as the pass gate
XMdkn2 dn_a dn_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as strong as the pass gate
XMdkp2 dn_a dn_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as strong as the pass gate
Xdnb dn_q vss vss vdd vdd dn_b sky130_fd_sc_hd__inv_2 $ same drive as the up side, so the edges match
Xdnp dn_a vss vss vdd vdd dn_p sky130_fd_sc_hd__inv_2 $ same drive as the up side, so the edges match

* STEERING SWITCHES
* The four switches sit in one deep n-well tied to dummy, the NMOS in an isolated p-well on the same node,
* so their junctions on vctl see only the replica's offset. With bodies at the rails they leaked 9 pA
* into vctl at ss and 125 C.
* The PMOS pair is W 8 rather than 2. At W 2 it dropped 220 mV at 27 uA and -40 C, and the up window came
* out about 20 ps shorter than the down window at code 31 (static_phase runs at ff_cold, schematic).
XDtub vss dummy sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60 $ tub to substrate, 20 x 10 um
XMsu vctl up_b up_src dummy sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ minimum length, wide for a low drop at 27 uA and -40 C
XMsud dummy up_p up_src dummy sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the vctl switch
XMsd vctl dn_p dn_src dummy sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ minimum length and narrow for low injection, drop about 55 mV at 27 uA
XMsdd dummy dn_b dn_src dummy sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matches the vctl switch

* REPLICA AMPLIFIER
* Two stages, so that both input drains sit at one PMOS VSG whatever vctl is. The single-stage version
* was off by 10 mV at vctl 0.6 V, and every switch edge moved that step of charge between dummy and vctl.
* With 0.5 pF of Miller capacitance the crossover sat above the second pole, and after a held source
* dummy rang at 50 mV peak to peak (pump.sp, tt, schematic). 2 pF and the larger zero resistor damp it.
XMr1 rep_o vctl rep_tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low threshold and weak inversion for vctl down to 0.6 V
XMr2 rep_d dummy rep_tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ feedback side
XMr3 rep_d rep_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode, long for gain
XMr4 rep_o rep_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output
XMr5 dummy rep_o vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 8x the mirror density, balances XMr6 at rep_o = rep_d
XMr6 dummy rep_bias vss vss sky130_fd_pr__nfet_01v8 W=64 L=2 nf=8 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ eight diodes, 1.6 times the largest trim current
XRz rep_o rep_z vss sky130_fd_pr__res_high_po W=0.69 L=10 $ about 5k, above 1/gm of XMr5, puts the zero in the left half plane
XCc rep_z dummy sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 $ 2 pF Miller, unity gain near 10 MHz below the output pole
XMrcap vss dummy vss vss sky130_fd_pr__nfet_01v8 W=10 L=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds dummy during steering

.ends pump
