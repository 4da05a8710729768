Jorvel regulator start-up bench: enable with and without bypass, and a supply ramp

* INCLUDES
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/bias.spice
.include ../blocks/ldo.spice

* OPTIONS
.option method=trap
.temp 27

* PARAMETERS
.param vdd=1.8
.param supply_start={vdd}
.param ramp_time=10u
.param enable_time=1u
.param bypass_level={vdd}
.param bypass_time=2u
.param iload=2.5m
.param iref={iload/100}

* SOURCES
Vsup vdd 0 PWL(0 {supply_start} {ramp_time} {vdd})
Ven en_drive 0 PWL(0 0 {enable_time} 0 {enable_time+0.1n} {vdd})
Ren en_drive en 1k
Vbypass bypass_drive 0 PWL(0 0 {enable_time} 0 {enable_time+0.1n} {bypass_level} {enable_time+bypass_time} {bypass_level} {enable_time+bypass_time+0.1n} 0)
Rbypass bypass_drive bypass 1k
Iref 0 load_gate {iref}

* DEVICE UNDER TEST
Xbias vdd 0 en bypass vref vref_ldo ib_ldo ib_pump ib_vtoi bias
Xldo vdd 0 en vref_ldo ib_ldo vreg ldo

* LOADS
Xvref_load vref 0 0 sky130_fd_pr__res_high_po w=0.35 l=214 $ 200 kohm stands for pump iunit and force ladder
Vpump_amp ib_pump pump_in 0
Xpump_in pump_in pump_in 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump input diode
Xvtoi_in ib_vtoi ib_vtoi 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ V-to-I input diode
Xload_ref load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror reference
Xload vreg load_gate 0 0 sky130_fd_pr__nfet_01v8 W=200 L=1 nf=20 ad=29 as=29 pd=205.8 ps=205.8 $ 100x sink for ring, buffers and V-to-I

* CONTROL
.control
set num_threads=1

* enable with bypass held for 2 us, then with bypass never asserted
foreach case 1 2
  if $case = 2
    alterparam bypass_level=0
    reset
    tran 10n 150u 0 10n
  else
    tran 10n 40u 0 10n
  end
  meas tran off_current avg i(vsup) from=0.5u to=0.9u
  let off_ua = -1e6*off_current
  let tstop = time[length(time)-1]
  meas tran vreg_final avg v(vreg) from=tstop-5u to=tstop
  meas tran vref_ldo_final avg v(vref_ldo) from=tstop-5u to=tstop
  let vreg_low = v(vreg) - 0.99*vreg_final
  let vreg_high = v(vreg) - 1.01*vreg_final
  let filter_low = v(vref_ldo) - 0.99*vref_ldo_final
  let filter_high = v(vref_ldo) - 1.01*vref_ldo_final
  meas tran vreg_in when vreg_low=0 cross=last
  meas tran filter_in when filter_low=0 cross=last
  meas tran vreg_peak max vreg_high from=1u to=tstop
  if vreg_peak > 0
    meas tran vreg_out when vreg_high=0 cross=last
    echo "RESULT case_$case vreg_last_101pct=$&vreg_out"
  end
  meas tran filter_peak max filter_high from=1u to=tstop
  meas tran vreg_at_3u find v(vreg) at=3u
  echo "RESULT case_$case tstop=$&tstop off_uA=$&off_ua vreg_final=$&vreg_final vref_ldo_final=$&vref_ldo_final vreg_at_3us=$&vreg_at_3u"
  echo "RESULT case_$case vreg_last_99pct=$&vreg_in vref_ldo_last_99pct=$&filter_in vreg_above_101pct_peak=$&vreg_peak vref_ldo_above_101pct_peak=$&filter_peak"
end

* supply ramp from 0 in 10 us with en high, bypass held until 2 us after the ramp
alterparam supply_start=0
alterparam enable_time=1n
alterparam bypass_level={vdd}
alterparam bypass_time=12u
reset
tran 10n 40u 0 10n
meas tran ramp_ib_pump avg i(vpump_amp) from=35u to=40u
meas tran ramp_vref avg v(vref) from=35u to=40u
meas tran ramp_vreg avg v(vreg) from=35u to=40u
meas tran ramp_vreg_in when v(vreg)=1.3 cross=last
let ramp_ib_ua = 1e6*ramp_ib_pump
echo "RESULT ramp ib_pump_uA=$&ramp_ib_ua vref=$&ramp_vref vreg=$&ramp_vreg vreg_above_1.3V_at=$&ramp_vreg_in"
.endc

.end
