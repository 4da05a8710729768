.subckt ring vdd vreg vss band0 band1 band2 band3 band4 vlat start p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15

* BAND DECODE
* Each inverter is on vdd, so a load gate sits at 1.8 V when off and at 0 V when on.
XBP0 bn0 band0 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moves the load gates of eight cells within 1 ns
XBN0 bn0 band0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moves the load gates of eight cells within 1 ns
XBP1 bn1 band1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moves the load gates of eight cells within 1 ns
XBN1 bn1 band1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moves the load gates of eight cells within 1 ns
XBP2 bn2 band2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moves the load gates of eight cells within 1 ns
XBN2 bn2 band2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moves the load gates of eight cells within 1 ns
XBP3 bn3 band3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moves the load gates of eight cells within 1 ns
XBN3 bn3 band3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moves the load gates of eight cells within 1 ns
XBP4 bn4 band4 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moves the load gates of eight cells within 1 ns
XBN4 bn4 band4 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moves the load gates of eight cells within 1 ns

* CELLS
* Cell K takes its main inputs from cell K-1 and its secondary inputs from cell K-2. The wrap-around crosses both paths.
Xcell0 p15 p7 p14 p6 p0 p8 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell1 p0 p8 p15 p7 p1 p9 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell2 p1 p9 p0 p8 p2 p10 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell3 p2 p10 p1 p9 p3 p11 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell4 p3 p11 p2 p10 p4 p12 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell5 p4 p12 p3 p11 p5 p13 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell6 p5 p13 p4 p12 p6 p14 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell7 p6 p14 p5 p13 p7 p15 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell

* WIRE LOADS
* About 30 um of metal from each output to the two cells and the buffer it drives.
Cw0 p0 vss 3f $ estimated wire load
Cw1 p1 vss 3f $ estimated wire load
Cw2 p2 vss 3f $ estimated wire load
Cw3 p3 vss 3f $ estimated wire load
Cw4 p4 vss 3f $ estimated wire load
Cw5 p5 vss 3f $ estimated wire load
Cw6 p6 vss 3f $ estimated wire load
Cw7 p7 vss 3f $ estimated wire load
Cw8 p8 vss 3f $ estimated wire load
Cw9 p9 vss 3f $ estimated wire load
Cw10 p10 vss 3f $ estimated wire load
Cw11 p11 vss 3f $ estimated wire load
Cw12 p12 vss 3f $ estimated wire load
Cw13 p13 vss 3f $ estimated wire load
Cw14 p14 vss 3f $ estimated wire load
Cw15 p15 vss 3f $ estimated wire load

.ends ring
