* LEVEL RESTORER
* The 1.35 V tap is AC-coupled onto an inverter on 1.8 V that XR1 biases at
* its own trip point, so no 1.35 V high ever leaves a PMOS half on. The tap
* sees about 3 fF, and every phase buffer carries an equal dummy of it.
* When the tap starts, the gate swing takes about 30 ns to centre. Edges in
* that time are counted correctly but arrive up to 20 ps off.
.subckt level_restore in out vdd vss
XC1 in gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, large against the gate node
XR1 gate mid vss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 140 kohm, RC near 8 ns
XMN1 mid gate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, keeps the tap load small
XMP1 mid gate vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for mobility
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clk net, about 25 fF
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for mobility
.ends level_restore

* TSPC FLIP-FLOP
* Nine-transistor TSPC, qb takes the inverse of d on the rising edge.
* qb floats while clk is low.
.subckt div_tspc_dff d clk qb vdd vss
XMP1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMP2 x clk s1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMN3 x d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XMP4 y clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
XMN5 y x s2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ y falls ahead of stage 3 to limit the qb glitch
XMN6 s2 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMN5
XMP7 qb y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balances the stack below
XMN8 qb clk s3 vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XMN9 s3 y vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
.ends div_tspc_dff

* TSPC FLIP-FLOP WITH AND-OR INPUT
* As div_tspc_dff with d = keep and (sel_b or hold_b) built into the first stage.
.subckt div_tspc_dff_ao sel_b hold_b keep clk qb vdd vss
XMP1 s1 keep vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMP2 s1a sel_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
XMP3 s1 hold_b s1a vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
XMP4 x clk s1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ shared by both pull-up paths
XMN5 x keep s1n vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XMN6 s1n sel_b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XMN7 s1n hold_b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XMP8 y clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
XMN9 y x s2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ y falls ahead of stage 3 to limit the qb glitch
XMN10 s2 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMN9
XMP11 qb y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balances the stack below
XMN12 qb clk s3 vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XMN13 s3 y vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
.ends div_tspc_dff_ao

* DIVIDE-BY-2/3 CELL
* count_b toggles on every rising clk, and holds for one extra cycle when
* mod_b and sel_b are both low. mod_b goes low for one clk period once in
* every window of mod_next_b low, and the next cell down swallows in it.
.subckt div_cell clk sel_b mod_next_b count_b mod_b vdd vss
XCOUNT sel_b mod_b count_b clk count_b vdd vss div_tspc_dff_ao

* mod = count and mod_next
XMP1 s1 count_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMP2 mod_d mod_next_b s1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMN3 mod_d count_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XMN4 mod_d mod_next_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XMOD mod_d clk mod_b vdd vss div_tspc_dff
.ends div_cell

* DIVIDER
* Three 2/3 cells give N = 8 + 4*n2 + 2*n1 + n0, which is 8 to 15.
* n3 is set for every legal N and is not used.
.subckt divider vdd vss clk n0 n1 n2 n3 fb cnt_clk

* select inversion
XMN1 sel0_b n0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
XMP1 sel0_b n0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
XMN2 sel1_b n1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
XMP2 sel1_b n1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
XMN3 sel2_b n2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
XMP3 sel2_b n2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size

* cell 0 at the input rate
XCELL0 clk sel0_b mod1_b count0_b mod0_b vdd vss div_cell

* Each higher cell is clocked on the fall of the count below it. That puts a
* whole output period of the lower cell between a change of mod and its sample.
XMN4 count0 count0_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold against the qb dip
XMP4 count0 count0_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the low threshold
XMN5 clk1 count0 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives eight clock gates
XMP5 clk1 count0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x for mobility
XCELL1 clk1 sel1_b mod2_b count1_b mod1_b vdd vss div_cell

XMN6 count1 count1_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold against the qb dip
XMP6 count1 count1_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the low threshold
XMN7 clk2 count1 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives eight clock gates
XMP7 clk2 count1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x for mobility
XCELL2 clk2 sel2_b vss count2_b mod2_b vdd vss div_cell

* fb output
* The PFD uses only the rising edge, which always comes from XCELL0.XMOD on a
* rising clk. The NMOS-heavy inverter sets a low threshold, so a small dip
* on mod0_b at other edges does not reach fb.
XMN8 fb mod0_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, drives the PFD buffer
XMP8 fb mod0_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1x against the NMOS for a low threshold

* counting prescaler
* The prescaler is clocked through its own buffer. Its load on clk changes
* with its state, and for odd N that moved the fb edge by 3 ps from period to
* period when it shared the net directly.
XMN9 pre_clk_b clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load on clk
XMP9 pre_clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for mobility
XMN10 pre_clk pre_clk_b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives four clock gates
XMP10 pre_clk pre_clk_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2x for mobility
XPRE1 pre1_b pre_clk pre1_b vdd vss div_tspc_dff
XMN11 pre1 pre1_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold against the qb dip
XMP11 pre1 pre1_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the low threshold
XPRE2 pre2_b pre1 pre2_b vdd vss div_tspc_dff
XMN12 cnt_clk pre2_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, drives a kit flip-flop clock
XMP12 cnt_clk pre2_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1x against the NMOS for a low threshold
.ends divider
