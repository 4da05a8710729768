Jorvel pump bench: up and down currents, mismatch and locked charge per cycle

* INCLUDES
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../blocks/pump.spice

* OPTIONS
.option method=trap
.temp 27

* PARAMETERS
.param vdd=1.8
.param edge=60p

* SOURCES
Vsupply vdd 0 {vdd}
Vrefsrc vrefsrc 0 1.2
Rref vrefsrc vref 10k
Rib vdd ib 150k $ stands for the bias block's output, about 8 uA into the ib diode
Ven en 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0

* up held on 20 to 60 ns, dn 70 to 110 ns, then locked overlaps of 400 ps every 20 ns from 140 ns
Vuphold uphold 0 PWL(0 0 20n 0 {20n+edge} {vdd} 60n {vdd} {60n+edge} 0)
Vdnhold dnhold 0 PWL(0 0 70n 0 {70n+edge} {vdd} 110n {vdd} {110n+edge} 0)
Vlocked locked 0 PULSE(0 {vdd} 140n {edge} {edge} 400p 20n)

* up and dn arrive through the PFD's own output cells
Xupor uphold locked 0 0 vdd vdd up_q sky130_fd_sc_hd__or2_1
Xupdrv up_q 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xdnor dnhold locked 0 0 vdd vdd dn_q sky130_fd_sc_hd__or2_1
Xdndrv dn_q 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Xdut vdd 0 en up dn t0 t1 t2 t3 t4 vref ib vctl pump

* LOADS
* vctl is held by a 100 pF kit capacitor, set through 1 Mohm, so it drifts under 10 mV while a source is held on
Vsense vctl hold 0
XChold hold 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250
Vhold holdsrc 0 0.85
Rhold holdsrc hold 1meg
Cwire vctl 0 20f $ estimated wire load to the filter

* MEASURES
* Currents are averaged over 35 to 55 ns (up) and 85 to 105 ns (dn). The charge is taken over the third locked cycle (pulse at 180 ns).

* CONTROL
.control
set wr_singlescale
let vdd_v = @vsupply[dc]
let failures = 0
let worst = 0

foreach code 0 8 16 31
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  alter vt0 dc = $&b0*$&vdd_v
  alter vt1 dc = $&b1*$&vdd_v
  alter vt2 dc = $&b2*$&vdd_v
  alter vt3 dc = $&b3*$&vdd_v
  alter vt4 dc = $&b4*$&vdd_v
  foreach vc 0.6 0.85 1.1
    alter vhold dc = $vc
    tran 20p 200n
    let i_up = -9
    let i_dn = 9
    let q_lock = -9
    let v_up = -9
    let v_dn = -9
    meas tran i_up avg i(vsense) from=35n to=55n
    meas tran i_dn avg i(vsense) from=85n to=105n
    meas tran v_up avg v(vctl) from=35n to=55n
    meas tran v_dn avg v(vctl) from=85n to=105n
    meas tran q_lock integ i(vsense) from=178n to=198n
    if i_up lt -1 or i_dn gt 1 or q_lock lt -1 or v_up lt -1 or v_dn lt -1
      let failures = failures + 1
    end
    let up_ua = i_up*1e6
    let dn_ua = -i_dn*1e6
    let mismatch = 200*(up_ua - dn_ua)/(up_ua + dn_ua)
    let q_fc = q_lock*1e15
    let offset_ps = 2e12*q_lock/(i_up - i_dn)
    if abs(mismatch) gt worst
      let worst = abs(mismatch)
    end
    echo "trim $code vctl $vc up_ua $&up_ua dn_ua $&dn_ua mismatch_pct $&mismatch vctl_up $&v_up vctl_dn $&v_dn charge_fc $&q_fc offset_ps $&offset_ps"
  end
end
echo "mismatch_worst_pct $&worst"
echo "meas_failures $&failures"
.endc

.end
