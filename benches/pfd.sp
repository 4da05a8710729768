Jorvel PFD bench: pulse widths, reset pulse and phase_ok against fb offset

* INCLUDES
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../blocks/pfd.spice

* OPTIONS
.option method=trap
.temp 27

* PARAMETERS
.param vdd=1.8
.param period=20n
.param fbperiod=20n
.param offset=0
.param edge=80p
.param start=5n

* SOURCES
Vsupply vdd 0 {vdd}
Vref refsrc 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vfb fbsrc 0 PULSE(0 {vdd} {start+offset} {edge} {edge} {fbperiod/2-edge} {fbperiod})
Rref refsrc ref 2k
Rfb fbsrc fb 2k
Cref ref 0 20f $ estimated pad and wire load
Cfb fb 0 20f $ estimated wire load, equal to ref so the paths match

* DEVICE UNDER TEST
Xdut vdd 0 vdd ref fb up dn phase_ok pfd

* LOADS
* pump inputs: an inverter and a pass gate on each line, each driving its steering switch gate
Xupinv up 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_1
XMuppn up vdd up_p 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pump pass gate
XMuppp up 0 up_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pump pass gate
XMupsw1 vdd up_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ up switch gate
XMupsw2 vdd up_p vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy switch gate
Xdninv dn 0 0 vdd vdd dn_b sky130_fd_sc_hd__inv_1
XMdnpn dn vdd dn_p 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pump pass gate
XMdnpp dn 0 dn_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pump pass gate
XMdnsw1 0 dn_p 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ down switch gate
XMdnsw2 0 dn_b 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dummy switch gate
Cup up 0 5f $ estimated wire load
Cdn dn 0 5f $ estimated wire load
* lock detector flip-flop, clocked from the reference source through its own resistor
Rokclk refsrc okclk 2k
Xokload okclk phase_ok 0 0 vdd vdd ok_reg sky130_fd_sc_hd__dfxtp_1

* MEASURES
* Every offset is measured on its third reference cycle (ref at 45 ns). A sentinel of -9 marks a failed measure.

* CONTROL
.control
set wr_singlescale
let failures = 0

foreach off 0 50p -50p 1n -1n 3n -3n
  alterparam offset = $off
  reset
  tran 5p 66n
  let half = v(vdd)[0]/2
  let up_w = -9
  let dn_w = -9
  let reset_w = -9
  let ok_v = -9
  meas tran up_w trig v(up) val=$&half td=40n rise=1 targ v(up) val=$&half td=40n fall=1
  meas tran dn_w trig v(dn) val=$&half td=40n rise=1 targ v(dn) val=$&half td=40n fall=1
  meas tran reset_w trig v(xdut.reset_n) val=$&half td=40n fall=1 targ v(xdut.reset_n) val=$&half td=40n rise=1
  meas tran ok_v find v(phase_ok) at=64n
  if up_w lt -1 or dn_w lt -1 or reset_w lt -1 or ok_v lt -1
    let failures = failures + 1
  end
  let up_ps = up_w*1e12
  let dn_ps = dn_w*1e12
  let reset_ps = reset_w*1e12
  echo "offset $off up_ps $&up_ps dn_ps $&dn_ps reset_ps $&reset_ps phase_ok_v $&ok_v"
end

* fb four percent fast, phase_ok read 15 ns after each reference edge from the third on
alterparam offset = 0
alterparam fbperiod = 19.2308n
reset
tran 10p 500n
let half = v(vdd)[0]/2
let lows = 0
let cycles = 0
let t = 60n
while t lt 500n
  let ok_v = -9
  meas tran ok_v find v(phase_ok) at=$&t
  if ok_v lt -1
    let failures = failures + 1
  end
  if ok_v lt half
    let lows = lows + 1
  end
  let cycles = cycles + 1
  let t = t + 20n
end
echo "fast_fb cycles $&cycles phase_ok_low $&lows"
echo "meas_failures $&failures"
.endc

.end
