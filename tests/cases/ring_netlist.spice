* a two-level netlist with a known count
.subckt cell a b vdd vss
xm1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ pull-down
xm2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15 $ pull-up, continued line
cw b vss 2f $ wire load, not a device
.ends cell
.subckt core vdd vss
x1 n1 n2 vdd vss cell
x2 n2 n3 vdd vss cell
x3 n3 n1 vdd vss cell
xr n1 vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends core
