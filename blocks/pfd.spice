.subckt pfd vdd vss en ref fb up dn phase_ok

* INPUT BUFFERS
Xrefin ref vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_1
Xrefdrv ref_n vss vss vdd vdd ref_clk sky130_fd_sc_hd__inv_2
Xfbin fb vss vss vdd vdd fb_n sky130_fd_sc_hd__inv_1
Xfbdrv fb_n vss vss vdd vdd fb_clk sky130_fd_sc_hd__inv_2

* DETECTOR FLIP-FLOPS
Xupff ref_clk vdd reset_n vss vss vdd vdd up_q sky130_fd_sc_hd__dfrtp_1
Xdnff fb_clk vdd reset_n vss vss vdd vdd dn_q sky130_fd_sc_hd__dfrtp_1

* OUTPUT DRIVERS
Xupdrv up_q vss vss vdd vdd up sky130_fd_sc_hd__buf_2
Xdndrv dn_q vss vss vdd vdd dn sky130_fd_sc_hd__buf_2

* RESET PATH
* The AND is taken after the output drivers so that both outputs are fully high before the reset.
* The delay then stretches the overlap to about 400 ps, which covers the dead zone of the kit flip-flops.
* en low holds both flip-flops reset, so the loop closes from a cleared detector. A flip-flop left set at
* power-up reads a small lag as a lead of nearly a reference period and drives the loop the wrong way.
Xboth up dn vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1
Xrdly1 both_n vss vss vdd vdd reset_d1 sky130_fd_sc_hd__buf_1
Xrdly2 reset_d1 en vss vss vdd vdd reset_n sky130_fd_sc_hd__and2_1

* PHASE WINDOW SAMPLERS
* The samplers look at up XOR dn, which is high only for the phase difference itself.
* Sampling up OR dn would also see the reset overlap, which at ss reaches 0.53 ns and outlasts the 0.9 ns delay once clock-to-Q is added.
Xerr up dn vss vss vdd vdd phase_err sky130_fd_sc_hd__xor2_1
Xrefdly1 ref_clk vss vss vdd vdd ref_d1 sky130_fd_sc_hd__dlygate4sd3_1
Xrefdly2 ref_d1 vss vss vdd vdd ref_d2 sky130_fd_sc_hd__dlygate4sd3_1
Xrefdly3 ref_d2 vss vss vdd vdd ref_late sky130_fd_sc_hd__dlygate4sd3_1
Xfbdly1 fb_clk vss vss vdd vdd fb_d1 sky130_fd_sc_hd__dlygate4sd3_1
Xfbdly2 fb_d1 vss vss vdd vdd fb_d2 sky130_fd_sc_hd__dlygate4sd3_1
Xfbdly3 fb_d2 vss vss vdd vdd fb_late sky130_fd_sc_hd__dlygate4sd3_1
Xsref ref_late phase_err vss vss vdd vdd sample_ref sky130_fd_sc_hd__dfxtp_1
Xsfb fb_late phase_err vss vss vdd vdd sample_fb sky130_fd_sc_hd__dfxtp_1

* FB SAMPLE INTO REF DOMAIN
* Retimed on the falling edge of the late reference, half a reference period away from the fb sample, to avoid a race when the loop is near lock.
Xrefinv ref_late vss vss vdd vdd ref_late_n sky130_fd_sc_hd__inv_1
Xsync ref_late_n sample_fb vss vss vdd vdd sample_fb_ref sky130_fd_sc_hd__dfxtp_1
Xok sample_ref sample_fb_ref vss vss vdd vdd phase_ok sky130_fd_sc_hd__nor2_1

.ends pfd
