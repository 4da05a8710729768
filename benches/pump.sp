Jorvel pump bench: up and down currents, mismatch and locked charge per cycle

* INCLUDES
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../blocks/bias.spice
.include ../blocks/pump.spice

* OPTIONS
.option method=trap
.temp 27

* PARAMETERS
.param vdd=1.8
.param edge=60p

* SOURCES
Vsupply vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass_drive 0 0
Rbypass bypass_drive bypass 1k
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0

* One pump sees up held on 20 to 100 ns and dn 110 to 190 ns. A second one sees only locked overlaps of 400 ps
* every 20 ns from 20 ns, because the replica needs more than 100 ns to recover from a held source.
Vuphold up_in 0 PWL(0 0 20n 0 {20n+edge} {vdd} 100n {vdd} {100n+edge} 0)
Vdnhold dn_in 0 PWL(0 0 110n 0 {110n+edge} {vdd} 190n {vdd} {190n+edge} 0)
Vlocked locked 0 PULSE(0 {vdd} 20n {edge} {edge} 400p 20n)

* up and dn arrive through the PFD's own output cells
Xupor up_in 0 0 0 vdd vdd up_q sky130_fd_sc_hd__or2_1
Xupdrv up_q 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xdnor dn_in 0 0 0 vdd vdd dn_q sky130_fd_sc_hd__or2_1
Xdndrv dn_q 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
Xlkupor locked 0 0 0 vdd vdd lk_up_q sky130_fd_sc_hd__or2_1
Xlkupdrv lk_up_q 0 0 vdd vdd lk_up sky130_fd_sc_hd__buf_2
Xlkdnor locked 0 0 0 vdd vdd lk_dn_q sky130_fd_sc_hd__or2_1
Xlkdndrv lk_dn_q 0 0 vdd vdd lk_dn sky130_fd_sc_hd__buf_2

* BIAS
Xbias vdd 0 en bypass vref vref_ldo ib_ldo ib vtoi_ib bias
Rldo ib_ldo 0 100k $ the regulator's bias input
Rvtoi vtoi_ib 0 100k $ the V-to-I's bias input
Cldo vref_ldo 0 1p
Cvref vref 0 20f $ estimated wire load to the pump and ladder
Xlkbias vdd 0 en bypass lk_vref lk_vref_ldo lk_ib_ldo lk_ib lk_vtoi_ib bias
Rlkldo lk_ib_ldo 0 100k
Rlkvtoi lk_vtoi_ib 0 100k
Clkldo lk_vref_ldo 0 1p
Clkvref lk_vref 0 20f

* DEVICE UNDER TEST
Xdut vdd 0 en up dn t0 t1 t2 t3 t4 vref ib vctl pump
Xlock vdd 0 en lk_up lk_dn t0 t1 t2 t3 t4 lk_vref lk_ib lk_vctl pump

* LOADS
* vctl is held by a 100 pF kit capacitor, set through 1 Mohm, so it drifts under 20 mV while a source is held on
Vsense vctl hold 0
XChold hold 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250
Vhold holdsrc 0 0.85
Rhold holdsrc hold 1meg
Cwire vctl 0 20f $ estimated wire load to the filter
Vlksense lk_vctl lk_hold 0
XClkhold lk_hold 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=250
Rlkhold holdsrc lk_hold 1meg
Clkwire lk_vctl 0 20f

* MEASURES
* Currents are averaged over the last 20 ns of each held source. The charge is the mean over four locked cycles
* from 218 ns, into the second pump.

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
    tran 20p 300n
    let i_up = -9
    let i_dn = 9
    let q_lock = -9
    let v_up = -9
    let v_dn = -9
    meas tran i_up avg i(vsense) from=80n to=100n
    meas tran i_dn avg i(vsense) from=170n to=190n
    meas tran v_up avg v(vctl) from=80n to=100n
    meas tran v_dn avg v(vctl) from=170n to=190n
    meas tran q_lock integ i(vlksense) from=218n to=298n
    if i_up lt -1 or i_dn gt 1 or q_lock lt -1 or v_up lt -1 or v_dn lt -1
      let failures = failures + 1
    end
    let up_ua = i_up*1e6
    let dn_ua = -i_dn*1e6
    let mismatch = 200*(up_ua - dn_ua)/(up_ua + dn_ua)
    let q_fc = q_lock*1e15/4
    let offset_ps = 2e12*q_lock/(4*(i_up - i_dn))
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
