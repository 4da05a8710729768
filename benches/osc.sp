Jorvel oscillator band sweep with sixteen loaded phase buffers

* INCLUDES
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/vtoi.spice
.include ../blocks/ring_cell.spice
.include ../blocks/ring.spice
.include ../blocks/band_decode.spice
.include ../blocks/phase_buffer.spice
.include ../blocks/phase_average.spice
.include switch_driver.spice

* OPTIONS
.option method=trap
.temp 27

* PARAMETERS
.param vdd=1.8
.param vctl=0.85
.param tcode=15n

* SOURCES
Vdd vdd 0 {vdd}
Vreg supply 0 1.35
Rreg supply vreg 1
Vring vreg vreg_ring 0
Vbuf vreg vreg_buf 0
Vload vreg vreg_load 0
Vctl vctl 0 {vctl}

* Start is released after 2 ns. Each band bit toggles every 2^K codes, so the word counts up from 0 to 31.
Vstart start_src 0 PULSE(0 {vdd} 0 100p 100p 2n 1)
Rstart start_src start 1k
Vb0 band0_src 0 PULSE(0 {vdd} {tcode} 100p 100p {tcode-100p} {2*tcode})
Vb1 band1_src 0 PULSE(0 {vdd} {2*tcode} 100p 100p {2*tcode-100p} {4*tcode})
Vb2 band2_src 0 PULSE(0 {vdd} {4*tcode} 100p 100p {4*tcode-100p} {8*tcode})
Vb3 band3_src 0 PULSE(0 {vdd} {8*tcode} 100p 100p {8*tcode-100p} {16*tcode})
Vb4 band4_src 0 PULSE(0 {vdd} {16*tcode} 100p 100p {16*tcode-100p} {32*tcode})
Rb0 band0_src band0 1k
Rb1 band1_src band1 1k
Rb2 band2_src band2 1k
Rb3 band3_src band3 1k
Rb4 band4_src band4 1k

* DEVICE UNDER TEST
Xvtoi vreg_ring 0 vctl vlat vtoi
Xdecode vdd 0 band0 band1 band2 band3 band4 bn0 bn1 bn2 bn3 bn4 band_decode
Xring vreg_ring 0 bn0 bn1 bn2 bn3 bn4 vlat start
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 ring
Cw0 p0 0 3f
Cw1 p1 0 3f
Cw2 p2 0 3f
Cw3 p3 0 3f
Cw4 p4 0 3f
Cw5 p5 0 3f
Cw6 p6 0 3f
Cw7 p7 0 3f
Cw8 p8 0 3f
Cw9 p9 0 3f
Cw10 p10 0 3f
Cw11 p11 0 3f
Cw12 p12 0 3f
Cw13 p13 0 3f
Cw14 p14 0 3f
Cw15 p15 0 3f

Xbuf0 p0 mid0 ph0 vreg_buf 0 phase_buffer
Xbuf1 p1 mid1 ph1 vreg_buf 0 phase_buffer
Xbuf2 p2 mid2 ph2 vreg_buf 0 phase_buffer
Xbuf3 p3 mid3 ph3 vreg_buf 0 phase_buffer
Xbuf4 p4 mid4 ph4 vreg_buf 0 phase_buffer
Xbuf5 p5 mid5 ph5 vreg_buf 0 phase_buffer
Xbuf6 p6 mid6 ph6 vreg_buf 0 phase_buffer
Xbuf7 p7 mid7 ph7 vreg_buf 0 phase_buffer
Xbuf8 p8 mid8 ph8 vreg_buf 0 phase_buffer
Xbuf9 p9 mid9 ph9 vreg_buf 0 phase_buffer
Xbuf10 p10 mid10 ph10 vreg_buf 0 phase_buffer
Xbuf11 p11 mid11 ph11 vreg_buf 0 phase_buffer
Xbuf12 p12 mid12 ph12 vreg_buf 0 phase_buffer
Xbuf13 p13 mid13 ph13 vreg_buf 0 phase_buffer
Xbuf14 p14 mid14 ph14 vreg_buf 0 phase_buffer
Xbuf15 p15 mid15 ph15 vreg_buf 0 phase_buffer
Xaverage mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 0 phase_average

* LOADS
* The divider tap stands as its level-restoring input inverter on vdd.
.subckt tap_dummy in vdd vss
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider input stage
XN1 out in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider input stage
Cwire out vss 3f $ estimated wire load to the first TSPC stage
.ends tap_dummy

Xdrv0 ph0 vreg_load 0 switch_driver
Xdrv1 ph1 vreg_load 0 switch_driver
Xdrv2 ph2 vreg_load 0 switch_driver
Xdrv3 ph3 vreg_load 0 switch_driver
Xdrv4 ph4 vreg_load 0 switch_driver
Xdrv5 ph5 vreg_load 0 switch_driver
Xdrv6 ph6 vreg_load 0 switch_driver
Xdrv7 ph7 vreg_load 0 switch_driver
Xdrv8 ph8 vreg_load 0 switch_driver
Xdrv9 ph9 vreg_load 0 switch_driver
Xdrv10 ph10 vreg_load 0 switch_driver
Xdrv11 ph11 vreg_load 0 switch_driver
Xdrv12 ph12 vreg_load 0 switch_driver
Xdrv13 ph13 vreg_load 0 switch_driver
Xdrv14 ph14 vreg_load 0 switch_driver
Xdrv15 ph15 vreg_load 0 switch_driver

Xtap0 ph0 vdd 0 tap_dummy
Xtap1 ph1 vdd 0 tap_dummy
Xtap2 ph2 vdd 0 tap_dummy
Xtap3 ph3 vdd 0 tap_dummy
Xtap4 ph4 vdd 0 tap_dummy
Xtap5 ph5 vdd 0 tap_dummy
Xtap6 ph6 vdd 0 tap_dummy
Xtap7 ph7 vdd 0 tap_dummy
Xtap8 ph8 vdd 0 tap_dummy
Xtap9 ph9 vdd 0 tap_dummy
Xtap10 ph10 vdd 0 tap_dummy
Xtap11 ph11 vdd 0 tap_dummy
Xtap12 ph12 vdd 0 tap_dummy
Xtap13 ph13 vdd 0 tap_dummy
Xtap14 ph14 vdd 0 tap_dummy
Xtap15 ph15 vdd 0 tap_dummy

cw_ph0 ph0 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph1 ph1 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph2 ph2 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph3 ph3 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph4 ph4 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph5 ph5 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph6 ph6 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph7 ph7 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph8 ph8 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph9 ph9 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph10 ph10 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph11 ph11 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph12 ph12 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph13 ph13 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph14 ph14 0 5f $ estimated wire load, buffer to its switch driver, about 50 um
cw_ph15 ph15 0 5f $ estimated wire load, buffer to its switch driver, about 50 um

* MEASURES
* Each code gets 4 ns to settle, and frequency is taken over two periods of p0 after that.
* The ring node is used because the buffers stop toggling above about 1.15 GHz at ff.
* Below about 270 MHz two periods may not fit, so raise tcode to 20 ns here and in .param together.
.control
set num_threads=1
let tcode = 15e-9
let last = 31
let tend = (last + 1) * tcode
tran 20p $&tend 0 20p
let code = 0
let failed = 0
echo "code  f_mhz  i_ring_ma  i_buf_ma  i_load_ma"
while code <= last
  let tstart = code * tcode + 4e-9
  let tstop = (code + 1) * tcode
  let period = -1
  let iring = 0
  let ibuf = 0
  let iload = 0
  meas tran period TRIG v(p0) VAL=0.675 TD=$&tstart RISE=1 TARG v(p0) VAL=0.675 TD=$&tstart RISE=3
  meas tran iring AVG i(vring) FROM=$&tstart TO=$&tstop
  meas tran ibuf AVG i(vbuf) FROM=$&tstart TO=$&tstop
  meas tran iload AVG i(vload) FROM=$&tstart TO=$&tstop
  if period > 0
    let fmhz = 2e-6 / period
    let iring = iring * 1e3
    let ibuf = ibuf * 1e3
    let iload = iload * 1e3
    echo "code $&code $&fmhz $&iring $&ibuf $&iload"
  else
    echo "code $&code FAILED"
    let failed = failed + 1
  end
  let code = code + 1
end
echo "failed measures $&failed"
.endc

.end
