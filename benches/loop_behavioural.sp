Jorvel behavioural loop at 600 MHz, N = 12, phase step on the reference

* OPTIONS
.option method=trap
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* PARAMETERS
.param fref = 50e6
.param f0 = 600e6               $ oscillator at vmid, the preset band centre
.param kvco = -90e6             $ Hz/V, frequency falls as vctl rises
.param vmid = 0.85              $ middle of the 0.6 to 1.1 V control window
.param icp = 13.13u             $ jorvel.loop.pump_current_for_crossover at 1.2 MHz
.param rfilt = 80k
.param c1filt = 7.2p
.param c2filt = 0.36p
.param tadvance = 2.5n          $ reference ahead of the first feedback edge
.param tfeedback = 8.75n        $ first divider edge, on the sixth oscillator edge
.param tstart = {tfeedback-tadvance}
.param tsim = 5u
.param tmax = 2p                $ adc_bridge edges land on time points, so this is their jitter
.csparam tsim = {tsim}
.csparam tstart = {tstart}
.csparam fref = {fref}

* SOURCES
Vref refsource 0 PULSE(0 1.8 {tstart-40p} 80p 80p {0.5/fref-80p} {1/fref})
Rref refsource ref 2k

* DEVICE UNDER TEST
.subckt oscillator vctl out
* Excess phase is integrated in cycles on its own node to keep it small next to f0*time.
Bexcess 0 excess I = 1e-9*kvco*(v(vctl)-vmid)
Cexcess excess 0 1n
Bout out 0 V = 0.9 - 0.9*tanh(6*cos(2*pi*(f0*time + v(excess))))
.ends

.subckt divider clk fb
Aclock [clk] [clk_d] threshold
Acount clk_d fb divide_by_12
.model threshold adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
* With i_count=7 the output starts low and first rises on the sixth clock edge.
.model divide_by_12 d_fdiv(div_factor=12 high_cycles=6 i_count=7 rise_delay=1p fall_delay=1p)
.ends

* Tri-state PFD. Both outputs overlap for the 400 ps of the reset AND.
.subckt pfd ref fb up dn
Aref [ref] [ref_d] threshold
Ahigh one high
Aup one ref_d NULL reset up_d up_n flop
Adn one fb NULL reset dn_d dn_n flop
Areset [up_d dn_d] reset reset_delay
Aout [up_d dn_d] [up dn] to_analog
.model threshold adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model high d_pullup(load=0)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model reset_delay d_and(rise_delay=400p fall_delay=20p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

* edges as the flip-flops see them
Aprobe [ref_d fb] [ref_seen fb_seen] to_analog
.ends

.subckt pump up dn vctl
Bsource 0 vctl I = icp*v(up)/1.8
Bsink vctl 0 I = icp*v(dn)/1.8
.ends

.subckt loop_filter vctl
R1 vctl zero {rfilt}
C1 zero 0 {c1filt}
C2 vctl 0 {c2filt}
.ends

Xpfd ref fb up dn pfd
* up and dn swapped at the pump because Kvco is negative
Xpump dn up vctl pump
Xfilter vctl loop_filter
Xosc vctl clk oscillator
Xdiv clk fb divider

* LOADS
Cref ref 0 10f                  $ estimated input of the reference buffer

* PRESET AND RUN
.ic v(vctl)={vmid} v(xfilter.zero)={vmid} v(xosc.excess)=0
.tran 1p {tsim} 0 {tmax} uic

* MEASURES
.meas tran vctl_final AVG v(vctl) FROM={tsim-200n} TO={tsim}
.meas tran osc_span TRIG v(clk) VAL=0.9 TD={tsim-250n} RISE=1 TARG v(clk) VAL=0.9 TD={tsim-250n} RISE=121
.meas tran fosc_final PARAM='120/osc_span'

* CONTROL
.control
save ref clk vctl xpfd.ref_seen xpfd.fb_seen xpfd.up xpfd.dn xfilter.zero
run

* phase error at every reference edge
let cycles = floor((tsim - tstart)*fref) - 1
let failures = 0
let peak_last_ten = 0
let k = 1
while k <= cycles
  let tref = -1
  let tfb = -1
  meas tran tref WHEN v(xpfd.ref_seen)=0.9 RISE=$&k
  meas tran tfb WHEN v(xpfd.fb_seen)=0.9 RISE=$&k
  if tref < 0 or tfb < 0
    let failures = failures + 1
  else
    let error = tfb - tref
    echo phase_error $&k $&tref $&error
    if k > cycles - 10
      if abs(error) > peak_last_ten
        let peak_last_ten = abs(error)
      end
    end
  end
  let k = k + 1
end

* lock summary
let lock_error_ps = peak_last_ten*1e12
echo cycles_measured = $&cycles
echo measure_failures = $&failures
* A failed edge measure must not pass as a small error.
if failures > 0
  echo lock_error_ps = failed
else
  echo lock_error_ps = $&lock_error_ps
end

* batch mode would run the .tran a second time without this
quit
.endc

.end
