.subckt pump vdd vss en up dn t0 t1 t2 t3 t4 vref ib vctl

* ENABLE AND TRIM INVERTERS
Xenb en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
Xt0b t0 vss vss vdd vdd t0_b sky130_fd_sc_hd__inv_1
Xt1b t1 vss vss vdd vdd t1_b sky130_fd_sc_hd__inv_1
Xt2b t2 vss vss vdd vdd t2_b sky130_fd_sc_hd__inv_1
Xt3b t3 vss vss vdd vdd t3_b sky130_fd_sc_hd__inv_1
Xt4b t4 vss vss vdd vdd t4_b sky130_fd_sc_hd__inv_1

* AMPLIFIER BIAS FROM IB
XMnb ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ib diode, long for matching
XMnboff ib en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls ib low when disabled
XMtail1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of ib for the vref/R amplifier
XMtail2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times ib, above the largest trim current
XMpcas pcas ib vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of ib for the PMOS cascode bias

* VREF ACROSS R
XMa1 amp1_d unit_x tail1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, sense side
XMa2 pbias vref tail1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, reference side
XMa3 amp1_d amp1_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for input pair headroom at 1.71 V
XMa4 pbias amp1_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for input pair headroom at 1.71 V
XMp0 p0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ ten unit fingers for the 1:10 mirror
XMpc0 unit_x pcas p0 vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=10 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ cascode, same density as the legs
XRu0 unit_x unit_r1 vss sky130_fd_pr__res_high_po W=0.69 L=84 $ 40k, the filter resistor's own segment
XRu1 unit_r1 unit_r2 vss sky130_fd_pr__res_high_po W=0.69 L=84 $ 40k
XRu2 unit_r2 unit_r3 vss sky130_fd_pr__res_high_po W=0.69 L=84 $ 40k
XRu3 unit_r3 unit_r4 vss sky130_fd_pr__res_high_po W=0.69 L=84 $ 40k
XRu4 unit_r4 vss vss sky130_fd_pr__res_high_po W=0.69 L=84 $ 40k
XMcomp vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ compensation, dominant pole on pbias
XMpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sources off when disabled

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
Xupinv up vss vss vdd vdd up_b sky130_fd_sc_hd__inv_1
XMuppn up vdd up_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, matches the inverter delay
XMuppp up vss up_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate
Xdninv dn vss vss vdd vdd dn_b sky130_fd_sc_hd__inv_1
XMdnpn dn vdd dn_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, matches the inverter delay
XMdnpp dn vss dn_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate

* STEERING SWITCHES
XMsu vctl up_b up_src vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ minimum length for low injection, wide for drop at 23 uA
XMsud dummy up_p up_src vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the vctl switch
XMsd vctl dn_p dn_src vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ minimum length for low injection, wide for drop at 23 uA
XMsdd dummy dn_b dn_src vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the vctl switch

* REPLICA AMPLIFIER
XMr1 rep_d vctl tail2 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for vctl down to 0.6 V
XMr2 dummy dummy tail2 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unity feedback
XMr3 rep_d rep_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold keeps the pair saturated at vctl 1.1 V
XMr4 dummy rep_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold keeps the pair saturated at vctl 1.1 V
XMrcap vss dummy vss vss sky130_fd_pr__nfet_01v8 W=10 L=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds dummy during steering

.ends pump
