Jorvel regulator bench: bias and ldo, DC, PSR, loop gain, noise and load step

* INCLUDES
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/bias.spice
.include ../blocks/ldo.spice

* OPTIONS
* Gear, because the trapezoidal rule stalled on the load step at tt.
.option method=gear
.temp 27

* PARAMETERS
.param vdd=1.8
.param iload=2.5m
.param iref={iload/100}

* SOURCES
Vsup vdd 0 {vdd} ac 1
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbypass bypass 0 0
Vstep step_drive 0 PULSE(0 {vdd} 2u 1n 1n 3u 20u)
Rstep step_drive step_gate 2k
Iref 0 load_gate {iref}
Xload_quiet load_gate 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ keeps the mirror's own noise off vreg

* DEVICE UNDER TEST
Vbias_amp vdd vdd_bias 0
Vldo_amp vdd vdd_ldo 0
Xbias vdd_bias 0 en bypass vref vref_ldo ib_ldo ib_pump ib_vtoi bias
Vib_amp ib_ldo ib_ldo_in 0
Vshift vref_ldo vref_shifted 0
Xldo vdd_ldo 0 en vref_shifted ib_ldo_in vreg ldo

* OPEN-LOOP COPY
* The loop is opened at the divider top only, with 1 kH to pass DC and 1 F to
* inject, so the compensation capacitor stays on vreg_open.
Vsup_open vdd_open 0 {vdd}
Iref_open 0 load_gate_open {iref}
Xbias_open vdd_open 0 en bypass vref_open vref_ldo_open ib_ldo_open ib_pump_open ib_vtoi_open bias
Xcore_open vdd_open 0 en vref_ldo_open ib_ldo_open vreg_open vsense_open ldo_core
Lbreak vreg_open vsense_open 1k
Cbreak vsense_open inject 1
Vinject inject 0 dc 0 ac 1

* LOADS
Xvref_load vref 0 0 sky130_fd_pr__res_high_po w=0.35 l=214 $ 200 kohm stands for pump iunit and force ladder
Xpump_in ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump input diode
Xvtoi_in ib_vtoi ib_vtoi 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ V-to-I input diode
Xvref_load_open vref_open 0 0 sky130_fd_pr__res_high_po w=0.35 l=214 $ same load on the copy
Xpump_in_open ib_pump_open ib_pump_open 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump input diode
Xvtoi_in_open ib_vtoi_open ib_vtoi_open 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ V-to-I input diode

* Ring, buffers and V-to-I are drawn as one NMOS current sink mirrored 100:1.
Xload_ref load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror reference
Vload_amp vreg load_drain 0
Xload load_drain load_gate 0 0 sky130_fd_pr__nfet_01v8 W=200 L=1 nf=20 ad=29 as=29 pd=205.8 ps=205.8 $ 100x sink
Xload_ref_open load_gate_open load_gate_open 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror reference
Xload_open vreg_open load_gate_open 0 0 sky130_fd_pr__nfet_01v8 W=200 L=1 nf=20 ad=29 as=29 pd=205.8 ps=205.8 $ 100x sink

* Load step of about 1 mA, switched by a kit NMOS from a 1 ns edge.
Vstep_amp vreg step_drain 0
Xstep_switch step_drain step_gate step_source 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ low on-resistance
Xstep_load step_source 0 0 sky130_fd_pr__res_high_po w=3.2 l=6.5 $ about 1.3 kohm with the switch

* CONTROL
.control
set num_threads=1

* output noise at 2.5 mA, every device of bias and ldo
alterparam iload=2.5m
reset
noise v(vreg) vsup dec 20 10k 25meg
setplot noise1
let f = frequency
let nv = onoise_spectrum*1e9
let k = 0
let worst = 0
let worst_freq = 0
while k < length(f)
  if f[k] > 2.99e5
    if nv[k] > worst
      let worst = nv[k]
      let worst_freq = f[k]
    end
  end
  let k = k + 1
end
let at_1m = nv[40]
let at_10m = nv[60]
echo "RESULT noise_2.5m nV_1M=$&at_1m nV_10M=$&at_10m worst_300k_25M=$&worst at=$&worst_freq"
setplot noise2
let total_uv = onoise_total*1e6
echo "RESULT noise_total_10k_25M_uV=$&total_uv"

* static points
foreach load 0.1m 1.5m 2.5m 3m
  alterparam iload=$load
  reset
  op
  echo "RESULT load_$load vreg=$&v(vreg) iload=$&i(vload_amp) iq_ldo=$&i(vldo_amp) iq_bias=$&i(vbias_amp) vref=$&v(vref) vref_ldo=$&v(vref_ldo) ib_ldo=$&i(vib_amp)"
end

* line regulation and dropout at 3 mA
alterparam iload=3m
reset
dc vsup 1.3 1.9 0.002
meas dc vreg_171 find v(vreg) at=1.71
meas dc vreg_180 find v(vreg) at=1.8
meas dc vreg_189 find v(vreg) at=1.89
meas dc vref_171 find v(vref_ldo) at=1.71
meas dc vref_189 find v(vref_ldo) at=1.89
let vref_line = 1000*(vref_189 - vref_171)/0.18
let vreg_limit = 0.99*vreg_180
let vreg_margin = v(vreg) - vreg_limit
meas dc vdd_drop when vreg_margin=0 cross=last
let dropout = vdd_drop - vreg_limit
let line_reg = 1000*(vreg_189 - vreg_171)/0.18
let dropout_mv = 1000*dropout
echo "RESULT dc3m vreg_171=$&vreg_171 vreg_180=$&vreg_180 vreg_189=$&vreg_189 line_mV_per_V=$&line_reg vref_ldo_line_mV_per_V=$&vref_line vdd_drop=$&vdd_drop dropout_mV=$&dropout_mv"

* supply rejection at 2.5 and 3 mA
foreach load 2.5m 3m
  alterparam iload=$load
  reset
  ac dec 20 1k 100meg
  meas ac psr_1m find vdb(vreg) at=1meg
  meas ac psr_10m find vdb(vreg) at=10meg
  meas ac psr_worst max vdb(vreg) from=1meg to=100meg
  echo "RESULT psr_$load psr_1M=$&psr_1m psr_10M=$&psr_10m worst_above_1M=$&psr_worst"
end

* loop gain with the loop opened
* The margin is read from the phase at the crossover alone. Once the load-tracking
* tail raises the DC gain, the dominant pole falls below 100 Hz and the phase there
* is no longer near zero.
foreach load 0.1m 0.3m 1m 3m
  alterparam iload=$load
  reset
  ac dec 20 10 1g
  let loop_gain = -v(vreg_open)/v(vsense_open)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac loop_dc find loop_db at=100
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_phase at=ugf
  let pm = 180 + phase_ugf
  echo "RESULT loop_$load dc_gain_dB=$&loop_dc ugf=$&ugf pm_deg=$&pm"
end

* load step 1.5 to 2.5 mA and back
alterparam iload=1.5m
reset
tran 0.1n 8u 0 1n
meas tran vreg_before avg v(vreg) from=1.5u to=2u
meas tran vreg_low min v(vreg) from=2u to=5u
meas tran vreg_loaded avg v(vreg) from=4.5u to=5u
meas tran vreg_high max v(vreg) from=5u to=8u
meas tran vreg_after avg v(vreg) from=7.5u to=8u
meas tran istep avg i(vstep_amp) from=4.5u to=5u
let istep_ma = istep*1000
let droop = (vreg_before - vreg_low)*1000
let bump = (vreg_high - vreg_after)*1000
let step_reg = (vreg_before - vreg_loaded)*1000
echo "RESULT step undershoot_mV=$&droop overshoot_mV=$&bump static_shift_mV=$&step_reg step_mA=$&istep_ma vreg_before=$&vreg_before"

* pass device at 1.70 V and 3 mA with VREG raised by about 50 mV
alterparam iload=3m
reset
alter vsup dc=1.70
alter vshift dc=-0.0433
op
let vsd = 1.70 - v(vreg)
let vdsat = @m.xldo.xcore.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_pass = @m.xldo.xcore.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_pass = @m.xldo.xcore.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
let headroom = vsd - vdsat
echo "RESULT pass vreg=$&v(vreg) vsd=$&vsd vdsat=$&vdsat headroom=$&headroom gm=$&gm_pass gds=$&gds_pass"
.endc

.end
