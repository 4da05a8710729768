Jorvel filter bench: ladder taps, forced settling and idle leakage

* INCLUDES
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../blocks/filter.spice

* OPTIONS
.option method=trap
.temp 27

* PARAMETERS
.param vdd=1.8
.param vstart=0
.param sel_lo=0
.param sel_mid=1
.param sel_hi=0
.param edge=100p

* SOURCES
Vsupply vdd 0 {vdd}
Vrefsrc vrefsrc 0 1.2
Rref vrefsrc vref 10k

* force select from the logic, asserted at 10 ns
Vforce forcesrc 0 PWL(0 {vdd} 10n {vdd} {10n+edge} 0)
Xflo forcesrc_lo 0 0 vdd vdd force_lo sky130_fd_sc_hd__inv_1
Xfmid forcesrc_mid 0 0 vdd vdd force_mid sky130_fd_sc_hd__inv_1
Xfhi forcesrc_hi 0 0 vdd vdd force_hi sky130_fd_sc_hd__inv_1
Rsello forcesrc forcesrc_lo {1+1e9*(1-sel_lo)}
Rselmid forcesrc forcesrc_mid {1+1e9*(1-sel_mid)}
Rselhi forcesrc forcesrc_hi {1+1e9*(1-sel_hi)}
Rpulllo forcesrc_lo vdd {1+1e9*sel_lo}
Rpullmid forcesrc_mid vdd {1+1e9*sel_mid}
Rpullhi forcesrc_hi vdd {1+1e9*sel_hi}

* DEVICE UNDER TEST
Xdut vdd 0 vref vctl force_lo force_mid force_hi filter
.ic v(vctl)={vstart} v(xdut.vc1)={vstart}

* LOADS
* pump steering switch drains, replica input and V-to-I input
XMpsw pump_up vdd vctl vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pump up switch, off
XMnsw vctl 0 pump_dn 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pump down switch, off
XMrep rep_d vctl rep_tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pump replica input
XMvti vti_d vctl vti_s 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ V-to-I input, estimated
Rrep rep_d vdd 100k
Rreptail rep_tail 0 20k
Rvti vti_d vdd 10k
Rvtis vti_s 0 10k
Rpumpup pump_up vdd 1meg
Rpumpdn pump_dn 0 1meg
Cwire vctl 0 30f $ estimated wire load

* idle leakage, forces low, vctl held at each end and the middle of the window
* A positive figure is current drawn out of vctl by the filter.
Vleakref leakref 0 1.2
Xleak1 vdd 0 leakref hold1 0 0 0 filter
Xleak2 vdd 0 leakref hold2 0 0 0 filter
Xleak3 vdd 0 leakref hold3 0 0 0 filter
Vhold1 hold1 0 0.6
Vhold2 hold2 0 0.85
Vhold3 hold3 0 1.1

* MEASURES
* Settling is the last entry into a 5 mV band around the tap, counted from the force edge at 10 ns.
* A run that is still outside the band at 400 ns reports 999.

* CONTROL
.control
set wr_singlescale
let failures = 0
let worst_settle = 0

foreach start 0 1.8
  foreach tap lo mid hi
    alterparam vstart = $start
    alterparam sel_lo = 0
    alterparam sel_mid = 0
    alterparam sel_hi = 0
    alterparam sel_$tap = 1
    reset
    tran 20p 400n
    let v_tap = -9
    let v_ref = -9
    let v_end = -9
    let v_c1 = -9
    let v_final = -9
    meas tran v_tap find v(xdut.tap_$tap) at=400n
    meas tran v_ref find v(vref) at=400n
    meas tran v_end find v(vctl) at=210n
    meas tran v_c1 find v(xdut.vc1) at=210n
    meas tran v_final find v(vctl) at=400n
    if v_tap lt -1 or v_ref lt -1 or v_end lt -1 or v_c1 lt -1 or v_final lt -1
      let failures = failures + 1
    end
    let band_lo = v_tap - 5m
    let band_hi = v_tap + 5m
    let t_lo = 0
    let t_hi = 0
    meas tran t_lo when v(vctl)=$&band_lo cross=last
    meas tran t_hi when v(vctl)=$&band_hi cross=last
    let settle_ns = ((t_lo + t_hi + abs(t_lo - t_hi))/2 - 10n)*1e9
    if abs(v_final - v_tap) gt 5m
      let settle_ns = 999
    end
    if settle_ns gt worst_settle
      let worst_settle = settle_ns
    end
    let ratio = v_tap/v_ref
    let err_mv = (v_end - v_tap)*1e3
    let err_c1_mv = (v_c1 - v_tap)*1e3
    echo "settle from $start tap $tap tap_v $&v_tap ratio $&ratio settle_ns $&settle_ns vctl_error_mv_at_200ns $&err_mv c1_error_mv_at_200ns $&err_c1_mv"
  end
end

let leak1 = -i(vhold1)[0]*1e9
let leak2 = -i(vhold2)[0]*1e9
let leak3 = -i(vhold3)[0]*1e9
echo "leak_na vctl 0.6 $&leak1 vctl 0.85 $&leak2 vctl 1.1 $&leak3"
echo "settle_worst_ns $&worst_settle"
echo "meas_failures $&failures"
.endc

.end
