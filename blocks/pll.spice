.subckt pll vdd vss ref en bypass start n0 n1 n2 n3 band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4
+ force_lo force_mid force_hi pump_en close ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ phase_ok cnt_clk vctl vreg

* BIAS AND REGULATOR
xbias vdd vss en bypass vref vref_ldo ib_ldo ib_pump ib_vtoi bias
xldo vdd vss en vref_ldo ib_ldo vreg ldo

* OSCILLATOR
xvtoi vreg vss vctl vlat vtoi
xdecode vdd vss band0 band1 band2 band3 band4 bn0 bn1 bn2 bn3 bn4 band_decode
xring vreg vss bn0 bn1 bn2 bn3 bn4 vlat start r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ring

* RING WIRING
* About 30 um of metal from each output to the two cells and the buffer it drives.
Cw0 r0 vss 3f $ estimated wire load
Cw1 r1 vss 3f $ estimated wire load
Cw2 r2 vss 3f $ estimated wire load
Cw3 r3 vss 3f $ estimated wire load
Cw4 r4 vss 3f $ estimated wire load
Cw5 r5 vss 3f $ estimated wire load
Cw6 r6 vss 3f $ estimated wire load
Cw7 r7 vss 3f $ estimated wire load
Cw8 r8 vss 3f $ estimated wire load
Cw9 r9 vss 3f $ estimated wire load
Cw10 r10 vss 3f $ estimated wire load
Cw11 r11 vss 3f $ estimated wire load
Cw12 r12 vss 3f $ estimated wire load
Cw13 r13 vss 3f $ estimated wire load
Cw14 r14 vss 3f $ estimated wire load
Cw15 r15 vss 3f $ estimated wire load

* PHASE BUFFERS
xbuffer0 r0 mid0 ph0 vreg vss phase_buffer
xbuffer1 r1 mid1 ph1 vreg vss phase_buffer
xbuffer2 r2 mid2 ph2 vreg vss phase_buffer
xbuffer3 r3 mid3 ph3 vreg vss phase_buffer
xbuffer4 r4 mid4 ph4 vreg vss phase_buffer
xbuffer5 r5 mid5 ph5 vreg vss phase_buffer
xbuffer6 r6 mid6 ph6 vreg vss phase_buffer
xbuffer7 r7 mid7 ph7 vreg vss phase_buffer
xbuffer8 r8 mid8 ph8 vreg vss phase_buffer
xbuffer9 r9 mid9 ph9 vreg vss phase_buffer
xbuffer10 r10 mid10 ph10 vreg vss phase_buffer
xbuffer11 r11 mid11 ph11 vreg vss phase_buffer
xbuffer12 r12 mid12 ph12 vreg vss phase_buffer
xbuffer13 r13 mid13 ph13 vreg vss phase_buffer
xbuffer14 r14 mid14 ph14 vreg vss phase_buffer
xbuffer15 r15 mid15 ph15 vreg vss phase_buffer

* AVERAGING RING
xaverage mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vss phase_average

* DIVIDER TAP AND ITS DUMMIES
* Every phase carries the same restorer input, so the tap adds no systematic spacing error.
xtap ph0 clk vdd vss level_restore
xdummy1 ph1 idle1 vdd vss level_restore
xdummy2 ph2 idle2 vdd vss level_restore
xdummy3 ph3 idle3 vdd vss level_restore
xdummy4 ph4 idle4 vdd vss level_restore
xdummy5 ph5 idle5 vdd vss level_restore
xdummy6 ph6 idle6 vdd vss level_restore
xdummy7 ph7 idle7 vdd vss level_restore
xdummy8 ph8 idle8 vdd vss level_restore
xdummy9 ph9 idle9 vdd vss level_restore
xdummy10 ph10 idle10 vdd vss level_restore
xdummy11 ph11 idle11 vdd vss level_restore
xdummy12 ph12 idle12 vdd vss level_restore
xdummy13 ph13 idle13 vdd vss level_restore
xdummy14 ph14 idle14 vdd vss level_restore
xdummy15 ph15 idle15 vdd vss level_restore

* DIVIDER AND DETECTOR
* The pump's unit-current loop needs about 0.7 us after pump_en, so the pump is enabled first and
* the loop is closed later by close, which releases the detector from reset.
xdivider vdd vss clk n0 n1 n2 n3 fb cnt_clk divider
xpfd vdd vss close ref fb up dn phase_ok pfd

* PUMP AND FILTER
* The oscillator's gain is negative, so the detector's up drives the pump's down source.
xpump vdd vss pump_en dn up trim0 trim1 trim2 trim3 trim4 vref ib_pump vctl pump
xfilter vdd vss vref vctl force_lo force_mid force_hi filter

* WIRE LOADS
cw_vctl vctl vss 15f $ estimated wire load, pump and filter to the V-to-I
cw_vlat vlat vss 30f $ estimated wire load, latch bias across eight cells
cw_fb fb vss 10f $ estimated wire load, divider to detector
cw_up up vss 5f $ estimated wire load, detector to pump
cw_dn dn vss 5f $ estimated wire load, detector to pump
cw_clk clk vss 8f $ estimated wire load, tap to divider
cw_vref vref vss 20f $ estimated wire load, bias to pump and ladder

.ends pll
