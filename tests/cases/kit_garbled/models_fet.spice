* Device subcircuits whose delvto the mismatch reader must refuse
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)*width_scale}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.model nshort_model.1 nmos
+ level = 54
.ends

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8_lvt*(0.005*8/l+0.995)}
.model plowvt_model.1 pmos
+ level = 54
.ends

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
.model pshort_model.1 pmos
+ level = 54
.ends
