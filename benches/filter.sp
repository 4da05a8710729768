Jorvel filter bench: ladder taps, forced settling of both filter nodes and idle leakage

* INCLUDES
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../blocks/bias.spice
.include ../blocks/ldo.spice
.include ../blocks/pump.spice
.include ../blocks/vtoi.spice
.include ../blocks/filter.spice

* OPTIONS
.option method=trap reltol=1e-4

* PARAMETERS
.param vdd=1.8
.param vstart=0
.param sel_lo=0
.param sel_mid=1
.param sel_hi=0
* Forcing from 0 V kicks vforce to about -0.27 V through the large PMOS switch, and with 100 ps edges or the
* default reltol ngspice stopped there with a timestep too small (tt, schematic). 150 ps edges and reltol 1e-4
* run every case through.
.param edge=150p

* SOURCES
v_vdd vdd 0 {vdd}
v_en en_drive 0 {vdd}
r_en en_drive en 1k
v_bypass bypass_drive 0 0
r_bypass bypass_drive bypass 1k
v_zero zero_drive 0 0
r_zero zero_drive zero 1k

* force select from the logic, asserted at 10 ns through kit buffers
v_lo lo_drive 0 pwl(0 0 10n 0 {10n+edge} {vdd*sel_lo})
v_mid mid_drive 0 pwl(0 0 10n 0 {10n+edge} {vdd*sel_mid})
v_hi hi_drive 0 pwl(0 0 10n 0 {10n+edge} {vdd*sel_hi})
r_lo lo_drive lo_in 1k
r_mid mid_drive mid_in 1k
r_hi hi_drive hi_in 1k
xbuf_lo lo_in 0 0 vdd vdd force_lo sky130_fd_sc_hd__buf_1
xbuf_mid mid_in 0 0 vdd vdd force_mid sky130_fd_sc_hd__buf_1
xbuf_hi hi_in 0 0 vdd vdd force_hi sky130_fd_sc_hd__buf_1

* BIAS AND REGULATOR
xbias vdd 0 en bypass vref vref_ldo ib_ldo ib_pump ib_vtoi bias
xldo vdd 0 en vref_ldo ib_ldo vreg ldo
r_vtoi_bias ib_vtoi 0 100k

* DEVICE UNDER TEST
xdut vdd 0 vref vctl force_lo force_mid force_hi filter
.ic v(vctl)={vstart} v(xdut.vc1)={vstart}

* LOADS
* the idle pump and the V-to-I with the ring's latch tails on vlat
xpump vdd 0 en zero zero zero zero zero zero zero vref ib_pump vctl pump
xvtoi vreg 0 vctl vlat vtoi
xtail0 vreg vlat 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1 vreg vlat 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 vreg vlat 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 vreg vlat 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 vreg vlat 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail5 vreg vlat 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail6 vreg vlat 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail7 vreg vlat 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
c_vctl vctl 0 15f $ estimated wire load, pump and filter to the V-to-I
c_vlat vlat 0 30f $ estimated wire load, latch bias across eight cells
c_vref vref 0 20f $ estimated wire load, bias to pump and ladder

* IDLE LEAKAGE
* Three more filters with every force low, vctl held at each end and the middle of the window.
* A positive figure is current that the filter pushes into vctl.
xleak1 vdd 0 vref hold1 zero zero zero filter
xleak2 vdd 0 vref hold2 zero zero zero filter
xleak3 vdd 0 vref hold3 zero zero zero filter
v_hold1 hold1 0 0.6
v_hold2 hold2 0 dc 0.85 ac 1
v_hold3 hold3 0 1.1

* CONTROL
* Settling is the last entry into a 5 mV band around the tap, of vctl or vc1 whichever is later,
* counted from the force edge at 10 ns. A node still outside the band at 400 ns reports 999.
.control
set wr_singlescale
let failures = 0
let worst_settle = 0

op
let leak_lo = i(v_hold1)*1e12
let leak_mid = i(v_hold2)*1e12
let leak_hi = i(v_hold3)*1e12
echo "leak_pa at vctl 0.6 $&leak_lo at 0.85 $&leak_mid at 1.1 $&leak_hi"
let leak_worst = abs(leak_lo)
if abs(leak_mid) gt leak_worst
  let leak_worst = abs(leak_mid)
end
if abs(leak_hi) gt leak_worst
  let leak_worst = abs(leak_hi)
end
set leak_text = "$&leak_worst"

* Filter values from the admittance of the idle filter at vctl 0.85 V. At 1 kHz it is C1 + C2, and at 100 MHz
* C1 is a short behind R, so the real part is 1/R and the imaginary part is C2.
ac lin 1 1e3 1e3
let c_total = imag(-i(v_hold2))/(2*pi*1e3)
set c_total_text = "$&c_total"
ac lin 1 1e8 1e8
let r_kohm = 1e-3/real(-i(v_hold2))
let c2_pf = imag(-i(v_hold2))/(2*pi*1e8)*1e12
let c1_pf = $c_total_text*1e12 - c2_pf
let zero_khz = 1e-3/(2*pi*r_kohm*1e3*c1_pf*1e-12)
let pole_mhz = 1e-6*(c1_pf + c2_pf)/(2*pi*r_kohm*1e3*c1_pf*c2_pf*1e-12)
echo "filter r_kohm $&r_kohm c1_pf $&c1_pf c2_pf $&c2_pf zero_khz $&zero_khz pole_mhz $&pole_mhz"
set r_text = "$&r_kohm"
set c1_text = "$&c1_pf"
set c2_text = "$&c2_pf"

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
    meas tran v_tap find v(xdut.tap_$tap) at=400n
    meas tran v_ref find v(vref) at=400n
    meas tran v_end find v(vctl) at=210n
    meas tran v_c1 find v(xdut.vc1) at=210n
    if v_tap lt 0 or v_ref lt 0 or v_end lt 0 or v_c1 lt 0
      let failures = failures + 1
    end
    let dev_vctl = abs(v(vctl) - v_tap)
    let dev_vc1 = abs(v(xdut.vc1) - v_tap)
    let deviation = (dev_vctl + dev_vc1 + abs(dev_vctl - dev_vc1))/2
    let t_in = -1
    meas tran t_in when deviation=5m cross=last
    let settle_ns = (t_in - 10n)*1e9
    if t_in lt 0 or deviation[length(deviation) - 1] gt 5m
      let settle_ns = 999
    end
    if settle_ns gt worst_settle
      let worst_settle = settle_ns
    end
    let ratio = v_tap/v_ref
    let err_mv = (v_end - v_tap)*1e3
    let err_c1_mv = (v_c1 - v_tap)*1e3
    echo "from $start tap $tap tap_v $&v_tap ratio $&ratio settle_ns $&settle_ns vctl_error_mv_210ns $&err_mv vc1_error_mv_210ns $&err_c1_mv"
  end
end

echo "settle_worst_ns = $&worst_settle"
echo "leak_worst_pa = $leak_text"
echo "r_kohm = $r_text"
echo "c1_pf = $c1_text"
echo "c2_pf = $c2_text"
echo "meas_failures = $&failures"
quit
.endc

.end
