.subckt band_decode vdd vss band0 band1 band2 band3 band4 bn0 bn1 bn2 bn3 bn4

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

.ends band_decode
