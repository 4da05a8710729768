Jorvel feedback divider, counting prescaler and level restorer

* INCLUDES
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../blocks/divider.spice

* OPTIONS
.option method=trap
.temp 27

* PARAMETERS
.param vdd=1.8
.param vreg=1.35
.param fin=600e6
.param nval=12
.param state=0 $ start state of the eight flip-flops, one bit each
.csparam vdd_level={vdd}
.csparam vreg_level={vreg}

* SOURCES
Vdiv vdd_div 0 {vdd}
Vrestore vdd_restore 0 {vdd}
Vload vdd_load 0 {vdd}
Vreg vreg 0 {vreg}

Vn0 n0 0 {vdd*(nval-2*floor(nval/2))}
Vn1 n1 0 {vdd*(floor(nval/2)-2*floor(nval/4))}
Vn2 n2 0 {vdd*(floor(nval/4)-2*floor(nval/8))}
Vn3 n3 0 {vdd*(floor(nval/8)-2*floor(nval/16))}

* phase buffer stand-in on the regulated rail
Vphase source 0 PULSE(0 {vreg} 1n 60p 60p {0.5/fin-60p} {1/fin})
Rphase source drive 1k
Xbuffer1 drive 0 0 vreg vreg buffer1 sky130_fd_sc_hd__inv_4
Xbuffer2 buffer1 0 0 vreg vreg ph0 sky130_fd_sc_hd__inv_16

* sampling-switch driver on the same tap, about 20 fF
Xswitch1 ph0 0 0 vreg vreg switch1 sky130_fd_sc_hd__inv_4
Xswitch2 ph0 0 0 vreg vreg switch2 sky130_fd_sc_hd__inv_4

* DEVICE UNDER TEST
Vtap ph0 tap 0
Xrestore tap clk vdd_restore 0 level_restore
Xdut vdd_div 0 clk n0 n1 n2 n3 fb cnt_clk divider

* LOADS
Xpfd fb 0 0 vdd_load vdd_load pfd_in sky130_fd_sc_hd__inv_2
Xcount cnt_clk count_d 0 0 vdd_load vdd_load count_q sky130_fd_sc_hd__dfxtp_1
Xcount_inv count_q 0 0 vdd_load vdd_load count_d sky130_fd_sc_hd__inv_1

* SAVED SIGNALS
.save v(ph0) v(clk) v(fb) v(cnt_clk) i(vdiv) i(vrestore) i(vtap)

* START STATE
* The clock starts low, so every qb node holds its start value until the
* first rising edge. Each run sets them from its own code.
.ic v(xdut.count0_b)={vdd*(state-2*floor(state/2))}
.ic v(xdut.mod0_b)={vdd*(floor(state/2)-2*floor(state/4))}
.ic v(xdut.count1_b)={vdd*(floor(state/4)-2*floor(state/8))}
.ic v(xdut.mod1_b)={vdd*(floor(state/8)-2*floor(state/16))}
.ic v(xdut.count2_b)={vdd*(floor(state/16)-2*floor(state/32))}
.ic v(xdut.mod2_b)={vdd*(floor(state/32)-2*floor(state/64))}
.ic v(xdut.pre1_b)={vdd*(floor(state/64)-2*floor(state/128))}
.ic v(xdut.pre2_b)={vdd*(floor(state/128)-2*floor(state/256))}

* CONTROL
* Every run counts 14 fb rises from its start state. At most the first two
* periods may differ from N input periods. Periods 4 to 13 must equal N, and
* the cnt_clk periods over the same span must equal 4.
* After the fixed list the input frequency is raised in 50 MHz steps, each
* step at every N, until a division fails or the step passes 1500 MHz.
.control
set noaskquit
let vmid = vdd_level/2
let tap_mid = vreg_level/2
let tap_low = 0.1*vreg_level
let tap_high = 0.9*vreg_level
let tolerance = 0.05

* run list: input frequency, N and start code (eight codes drawn with seed 1,
* then all low and all high)
compose list_fin values 600e6 600e6 600e6 600e6 600e6 600e6 600e6 600e6 600e6 600e6 350e6 350e6 350e6 350e6 350e6 750e6 750e6 750e6 750e6 750e6
compose list_n values 8 9 10 11 12 8 9 10 11 12 8 9 10 11 12 8 9 10 11 12
compose list_state values 68 32 130 60 253 230 241 194 0 255 68 32 130 60 253 230 241 194 0 255
let runs = length(list_fin)

let run = 0
let failures = 0
let search_fin = 800e6
let search_n = 8
let fmax = 750e6
let searching = 1
let worst_settle = 0
let worst_deviation = 0
let worst_current = 0

while 1
  if run < runs
    let fin = list_fin[run]
    let nv = list_n[run]
    let code = list_state[run]
  else
    if (searching = 0) | (search_fin > 1500e6)
      break
    end
    let fin = search_fin
    let nv = search_n
    let code = 68
  end
  let tin = 1/fin
  let tstop = 2n + 15*nv*tin
  let tstep = 1/(80*fin)

  alterparam fin=$&fin
  alterparam nval=$&nv
  alterparam state=$&code
  reset
  tran $&tstep $&tstop 0 $&tstep

* fb rises and periods
  let rises = vector(14)
  let k = 1
  while k <= 14
    let t = -1
    meas tran t when v(fb)=$&vmid rise=$&k
    let rises[k-1] = t
    let k = k + 1
  end
  let good = 1
  if rises[13] < 0
    let good = 0
  end
  let periods = (rises[1,13] - rises[0,12])/tin
  let errors = abs(periods - nv)
  let settle = 0
  let k = 0
  while k < 13
    if errors[k] > tolerance
      let settle = k + 1
    end
    let k = k + 1
  end
  if settle > 2
    let good = 0
  end
  let ta = rises[3]
  let tb = rises[13]
  let ratio = (tb - ta)/(10*tin)
  let deviation = vecmax(abs(periods[3,12] - nv))*tin

* cnt_clk over the same span
  let c1 = -1
  let c2 = -1
  meas tran c1 when v(cnt_clk)=$&vmid rise=1 td=$&ta
  meas tran c2 when v(cnt_clk)=$&vmid rise=11 td=$&ta
  let count_ratio = (c2 - c1)/(40*tin)
  if (c1 < 0) | (c2 < 0) | (abs(count_ratio - 1) > tolerance/40)
    let good = 0
  end
  let k = 1
  while k <= 10
    let c1 = -1
    let c2 = -1
    meas tran c1 when v(cnt_clk)=$&vmid rise=$&k td=$&ta
    let kk = k + 1
    meas tran c2 when v(cnt_clk)=$&vmid rise=$&kk td=$&ta
    if (c1 < 0) | (c2 < 0) | (abs((c2 - c1)/tin - 4) > tolerance)
      let good = 0
    end
    let k = k + 1
  end

* delays to the last fb rise
  let tlast = tb - tin
  let clk_to_fb = -1
  let tap_to_clk = -1
  meas tran clk_to_fb trig v(clk) val=$&vmid rise=1 td=$&tlast targ v(fb) val=$&vmid rise=1 td=$&tlast
  let tlast = tb - 2*tin
  meas tran tap_to_clk trig v(ph0) val=$&tap_mid rise=1 td=$&tlast targ v(clk) val=$&vmid rise=1 td=$&tlast
  if (clk_to_fb < 0) | (tap_to_clk < 0)
    let good = 0
  end

* clock shape
* Each crossing is searched from the one before it, so that a window that
* opens inside an edge cannot pair crossings from two edges.
  let clk_up = -1
  let clk_down = -1
  let rise_start = -1
  let rise_end = -1
  let fall_start = -1
  let fall_end = -1
  meas tran clk_up when v(clk)=$&vmid rise=1 td=$&ta
  meas tran clk_down when v(clk)=$&vmid fall=1 td=$&clk_up
  meas tran rise_start when v(ph0)=$&tap_low rise=1 td=$&ta
  meas tran rise_end when v(ph0)=$&tap_high rise=1 td=$&rise_start
  meas tran fall_start when v(ph0)=$&tap_high fall=1 td=$&ta
  meas tran fall_end when v(ph0)=$&tap_low fall=1 td=$&fall_start
  let clk_duty = 100*(clk_down - clk_up)/tin
  let tap_rise = rise_end - rise_start
  let tap_fall = fall_end - fall_start
  if (clk_up < 0) | (clk_down < 0) | (rise_start < 0) | (rise_end < 0) | (fall_start < 0) | (fall_end < 0)
    let good = 0
  end

* supply current and tap charge
  let idiv = 1
  let irestore = 1
  meas tran idiv avg i(vdiv) from=$&ta to=$&tb
  meas tran irestore avg i(vrestore) from=$&ta to=$&tb
  let tedge = -1
  meas tran tedge when v(ph0)=$&tap_mid rise=1 td=$&ta
  let tq1 = tedge - tin/4
  let tq2 = tedge + tin/4
  let charge = -1
  if tedge > 0
    meas tran charge integ i(vtap) from=$&tq1 to=$&tq2
  end
  if (idiv > 0) | (irestore > 0) | (charge < 0)
    let good = 0
  end
  let cin_ff = 1e15*charge/vreg_level
  let current_ua = -1e6*(idiv + irestore)

  let fin_mhz = fin/1e6
  let clk_to_fb_ps = 1e12*clk_to_fb
  let tap_to_clk_ps = 1e12*tap_to_clk
  let rise_ps = 1e12*tap_rise
  let fall_ps = 1e12*tap_fall
  let deviation_ps = 1e12*deviation
  let restore_ua = -1e6*irestore
  echo run $&run fin_mhz $&fin_mhz n $&nv state $&code good $&good ratio $&ratio count_ratio $&count_ratio settle $&settle deviation_ps $&deviation_ps
  echo run $&run clk_to_fb_ps $&clk_to_fb_ps tap_to_clk_ps $&tap_to_clk_ps clk_duty_pct $&clk_duty tap_rise_ps $&rise_ps tap_fall_ps $&fall_ps current_ua $&current_ua restore_ua $&restore_ua cin_ff $&cin_ff

* tally
  if run < runs
    if good = 0
      let failures = failures + 1
    end
    if settle > worst_settle
      let worst_settle = settle
    end
    if deviation_ps > worst_deviation
      let worst_deviation = deviation_ps
    end
    if (fin = 600e6) & (current_ua > worst_current)
      let worst_current = current_ua
    end
  else
    if good = 0
      let searching = 0
    else
      let search_n = search_n + 1
      if search_n > 12
        let fmax = search_fin
        let search_fin = search_fin + 50e6
        let search_n = 8
      end
    end
  end
  let run = run + 1
  destroy all
end

let fmax_mhz = fmax/1e6
echo summary failures $&failures worst_settle_periods $&worst_settle worst_deviation_ps $&worst_deviation current_600mhz_ua $&worst_current fmax_mhz $&fmax_mhz
if failures = 0
  echo DIVIDER PASS
else
  echo DIVIDER FAIL
end
.endc

.end
