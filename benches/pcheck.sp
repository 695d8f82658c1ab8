pcheck: the up and dn pulse widths at which phase_check sets pe_wide
* Row phase_check_width (pcheck.width_ns, 0.8 to 1.25 ns at every corner): the smallest up pulse
* width that sets pe_wide and, separately, the smallest dn pulse width; the figure is the larger.
* Drive as in the loop: the pfd makes up/upb/dn/dnb from ref and fb with its own drivers, into the
* pump (code 12, its ib_cp a 50 uA source, vctrl held at vdd/2), into phase_check on up and dn,
* and into the second phase_check that the top level hangs on upb and dnb as a dummy.
* One try: pe_clr high for one clk_logic cycle (13.33 ns at 150 MHz) from the start, with the
* latch set at the start (.ic), so every try shows the clear working (clr_ok); then three
* reference-rate pulses (150 MHz) with fb lagging ref by tau (up pulses of tau plus the pfd's reset
* pulse; dn pulses the reset pulse only), or ref lagging fb by tau for dn; pe_wide read at the end.
* The width of a try is the measured width of its last up (or dn) pulse at vdd/2.
* Search: tau by bisection, 8 steps between 0 and 1.6 ns (6.3 ps), after a check that 1.6 ns sets
* the latch and 0 does not. The figure is the measured width at the smallest tau seen to set it;
* the widest pulse seen not to set it is printed beside it (its resolution).
* Printed: width_up_ns, width_dn_ns, width_ns (the larger), below_up_ns, below_dn_ns (widest not
*  setting), reset_ns (up and dn both high at tau = 0, the pfd's reset pulse), clr_ok (1 when every
*  try's clear brought a set latch low), set_ok (1 when 1.6 ns set and 0 did not, both ways).

Vdd vdd 0 {vdd}
Ehalf half 0 vdd 0 0.5
* unit pulses scaled to vdd: ref and fb rising edges at TD; the delays are set in .control
Vrefu refu 0 PULSE(0 1 14n 50p 50p 3.283n 6.6667n)
Vfbu fbu 0 PULSE(0 1 14n 50p 50p 3.283n 6.6667n)
Eref ref 0 refu 0 {vdd}
Efb fb 0 fbu 0 {vdd}
Vhold hold 0 0
* pe_clr: one clk_logic cycle from the start
Vclru clru 0 PWL(0 1 13.333n 1 13.383n 0)
Eclr pe_clr 0 clru 0 {vdd}
* pump code 12 (icp2, icp3), the bias's 50 uA, vctrl held at vmid
Vi0 icp0 0 0
Vi1 icp1 0 0
Ei2 icp2 0 vdd 0 1
Ei3 icp3 0 vdd 0 1
Iib vdd ib_cp 50u
Evc vctrl 0 vdd 0 0.5

Xpfd vdd 0 ref fb hold up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl cp
Xpc vdd 0 up dn pe_clr pe_wide phase_check
* the top level's dummy: upb and dnb see the load that up and dn see
Xpcd vdd 0 upb dnb vdd pe_dummy phase_check
* the pfd starts idle (as in the detector and pump bench), the latch starts set
.ic v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpc.q)={vdd} v(xpc.qb)=0

.options method=trap

.control
set num_threads=1
save up dn pe_wide half
set clr_ok = 1
set set_ok = 1
set tdbase = 14e-9
* ln 1: the up side (fb lags ref); ln 2: the dn side (ref lags fb)
foreach ln 1 2
  set lo = 0
  set hi = 1.6e-9
  set best = 0
  set below = 0
  set k = 0
  * k = 0: tau = hi must set; k = 1: tau = 0 must not; then bisection
  repeat 10
    if $k = 0
      let tau = $hi
    else
      if $k = 1
        let tau = 0
      else
        let tau = ($lo + $hi)/2
      end
    end
    let tlate = $tdbase + tau
    set tl = "$&tlate"
    reset
    if $ln = 1
      alter @vrefu[pulse] = [ 0 1 $tdbase 50p 50p 3.283n 6.6667n ]
      alter @vfbu[pulse] = [ 0 1 $tl 50p 50p 3.283n 6.6667n ]
    else
      alter @vfbu[pulse] = [ 0 1 $tdbase 50p 50p 3.283n 6.6667n ]
      alter @vrefu[pulse] = [ 0 1 $tl 50p 50p 3.283n 6.6667n ]
    end
    tran 2p 30n 0 10p
    meas tran vclr find v(pe_wide) at=13.9n
    meas tran vend find v(pe_wide) at=30n
    meas tran vh find v(half) at=30n
    if $ln = 1
      meas tran tr when v(up)=v(half) rise=3
      meas tran tf when v(up)=v(half) fall=3
    else
      meas tran tr when v(dn)=v(half) rise=3
      meas tran tf when v(dn)=v(half) fall=3
    end
    let w = tf - tr
    let isset = vend gt vh
    if vclr gt 0.1*vh
      set clr_ok = 0
    end
    if $k = 0
      if isset = 0
        set set_ok = 0
      end
      set best = "$&w"
    else
      if $k = 1
        if isset = 1
          set set_ok = 0
        end
        set below = "$&w"
        if $ln = 1
          let bothw = w
          set rst = "$&bothw"
        end
      else
        if isset = 1
          set hi = "$&tau"
          set best = "$&w"
        else
          set lo = "$&tau"
          set below = "$&w"
        end
      end
    end
    let k1 = $k + 1
    set k = "$&k1"
  end
  * vectors live in their run's plot: the results are kept as variables
  let wns = $best*1e9
  let bns = $below*1e9
  if $ln = 1
    set wu = "$&wns"
    set bu = "$&bns"
  else
    set wd = "$&wns"
    set bd = "$&bns"
  end
end
let wmax = $wu
if $wd > $wu
  let wmax = $wd
end
let rns = $rst*1e9
echo "width_up_ns = $wu"
echo "width_dn_ns = $wd"
echo "below_up_ns = $bu"
echo "below_dn_ns = $bd"
echo "reset_ns = $&rns"
echo "clr_ok = $clr_ok"
echo "set_ok = $set_ok"
* a figure only when both checks held: else the row has no figure and fails
if $set_ok = 1
  if $clr_ok = 1
    echo "width_ns = $&wmax"
  end
end
.endc
.end
