* pfdcp: the detector and pump bench (rows static_phase_error and reference_spur)
* The circuit is benches/fixtures/detector_pump.sp: pfd and cp with the real bias cell, the filter
* and the oscillator, each part connected as a measurement needs (its parameters). Fref 150 MHz,
* period T; first reference edge at td = 1 ns; pump code 12.
*
* Every run (the nominal one and each mismatch sample) prints
*  static_phase_error_ps  the row: worst |fb - ref offset in lock| over vctrl 0.5, 0.9 and 1.3 V,
*     the pump driving its real filter. pfd + cp into the filter, the oscillator's varactors on
*     vtune (tank tied to vdd, bank code 0), the hold switch off on vctrl (as in lock), no source on
*     vctrl: the filter's nodes start at vc (.ic), the detector cleared. In lock the net charge a
*     cycle is zero, so the offset in lock is the fb offset at which the net charge through Vm over
*     the first cycle (0.5 ns before the first edge to one T later) is zero. At each vctrl: run a
*     at the held search's zero (the nominal run; 0 in a sample), run b at a - qa / 300 uA (at
*     least 5 ps away; the charge slope on the filter is 150 to 400 uA), run c at their secant zero
*     when b neither brackets the zero with a nor lands within 3 ps of it, runs d to j (each at the
*     secant zero of the last two, within +-1 ns) when c does not meet that test either. The zero
*     is the secant zero of the last two runs, between them or within 3 ps of the last, with a
*     positive slope; else (a negative slope: the pump's polarity reversed; no zero within ten runs
*     or +-1 ns; a run that stopped before its end) an error. Gear, reltol 1e-4, abstol 1e-13,
*     chgtol 1e-16, steps at most 100 ps, the first 0.1 ps (tstep 10 ps). The first cycle stands
*     for the locked one: the net charge of cycles 1 and 2 puts the zero within 3.3 ps of it at the
*     five corners (the design notes, "cp", failure 17), at three times a run's time.
*  offset_lock_0p5_ps, _0p9_ps, _1p3_ps  those zeros, signed (fb later than ref is positive)
*  spe_points: the time points of the searches; the post script prints points_per_s (over the
*     process's elapsed time at the searches' end, model load included).
* The bias must be steady in every search run: ib_cp moves under 2 mV.
* A sample (the header's MC_MM_SWITCH = 1) stops there. The nominal run also prints
*  static_phase_error_held_ps  the same zeros with vctrl held by Vc (no filter on vctrl): run a at
*     offset 0, run b at -qa / 650 uA, then as above; trap, reltol 1e-4, abstol 1e-14, chgtol 1e-17.
*     It is the pump's own offset; the row adds what vctrl's movement on the filter during a pulse
*     does to the switches' charge (the design notes, "cp", failure 17).
*  reset_ps, icp_slope_ua  the up pulse at the held zero, vctrl 0.9 V, and the held charge slope
*     there: vctrl held, the net charge of the first cycle at fb = the held zero -+20 ps, the line
*     through the two (the held search's settings)
*  offset_filter_ps, icp_share  the zero in lock at 0.9 V (offset_lock_0p9_ps), and the charge
*     slope on the filter over the held one (the share of a pulse's charge that stays on the
*     filter): the net charge a cycle (mean of cycles 1 and 2) at the zero and 20 ps either side, a
*     line through the three. Gear, reltol 1e-3, abstol 1e-13, chgtol 1e-16, steps at most 100 ps.
* At fast_hot and slow_cold (vdd 1.89 V at 125 C, 1.71 V at -40 C), where only the row
* static_phase_error is judged, the nominal run stops there ("nominal run - searches only"), and so
* it does at every corner under benches/pfdcp_lock.sp (lock_only = 1: the own check `make
* spe-corners`, signoff/pending). At tt, slow and fast it goes on:
*  offset_after_0p5us_ps, _1us_ps, _2us_ps, offset_ref_*, offset_recovery_ps  (review L1) the same
*     circuit; for 150 cycles (1 us) ref leads fb by 1 ns, 1 kOhm from vf to 0.9 V taking the
*     pulses' charge; then fb returns to offset_filter_ps; at 0.5, 1 and 2 us the zero-charge
*     offset is that offset less the net charge a cycle (mean of 8 cycles) over the filter's slope.
*     offset_ref: the zero in lock at that reading's mean vctrl (linear between the three points,
*     held at the ends); offset_recovery the largest difference. Steps at most 200 ps, stop 3.061 us.
*  band_code, kvco_mhz_v, kvco_0p5_mhz_v, kvco_1p3_mhz_v  the oscillator alone on the bias cell,
*     short transients (tran 4 ps, 14 ns; a 200 uA kick; f from the 20th to the 50th rising zero
*     crossing of tankp - tankn; trap, reltol 1e-4): codes 0, 8, 16, 24, 31 at vtune 0.9 V, then
*     the codes around the interpolated 4.8 GHz crossing (floor -1 to +2; at the range's end when
*     4.8 GHz lies past it), the band nearest 4.8 GHz, its slope at 0.5, 0.9, 1.3 V (+-50 mV).
*  spur_dbc, a1_vtune_uv, a1_vctrl_uv, pfdcp_power_mw  the balanced state: pfd + cp at each
*     vctrl's zero in lock, into the filter and the oscillator's varactors (on the coil, no
*     tail current, bank code 0: the bank sits on the tank, which the coil holds at vdd at fref;
*     with the band's code on, no operating point was found at fast), from vc; 14 cycles, the last 6 whole cycles linearized at 1 ps, a
*     line removed, the fref line by a DFT; spur 20 log10(Kvco A1(vtune) / (2 fref)), the worst
*     over the three vctrl; the supply of pfd + cp at 0.9 V. Gear, reltol 1e-4, abstol 1e-13,
*     chgtol 1e-16 (with 1e-14 and 1e-17 the run at 0.9 V stopped at tt, "timestep too small"),
*     steps at most 10 ps.
*  icp_ua, icp_r1_v_m40, _27, _125  DC: the pump with up or dn held on into vctrl held at 0.9 V;
*     Icp the sink's current (the up current is trimmed to it in operation) at the corner's
*     temperature; Icp x R1 at -40, 27, 125 C, R1 the filter's own (100 uA through it).
*  lpf_zero_mhz, lpf_pole2_mhz, lpf_pole3_mhz  the post script's fit of the filter's AC response
*     with the varactors (lpf_ac.txt, 10 kHz to 2 GHz, 200 points a decade; reltol 1e-5).
* The measures' own lines go to meas.log, so that only the figures above are printed as name = number.
* A failed check prints "pfdcp error: ..." and leaves its figure out; the post script
* (benches/pfdcp_post.py) then fails the run.
*
* The model bench's detector fit runs this deck with fit_vc set (benches/fit.py): the search at
* vctrl = fit_vc alone, the input-to-pulse delay, and the filter's zero from fit_vc.
.include fixtures/detector_pump.sp
.param fit_vc=0 lock_only=0
Vmc mcs 0 {MC_MM_SWITCH}
Vfit fitn 0 {fit_vc}
Vlko lkon 0 {lock_only}
Btc tcorner 0 V = temper

.options method=trap reltol=1e-4 abstol=1e-14 chgtol=1e-17

.control
set num_threads=1
let vd = @vdd[dc]
let th = vd/2
let mc = @vmc[dc]
let fitvc = @vfit[dc]
let fit = fitvc gt 0
let failed = 0
let npts = 0
if fit
  set vclist = ( $&fitvc )
  let nvc = 1
else
  set vclist = ( 0.5 0.9 1.3 )
  let nvc = 3
end
let vcs = vector(3)
let ozs = vector(3)
let sls = vector(3)
let wups = vector(3)
let ozf = vector(3)
let slf = vector(3)
let maxdrift = 0
let ndrift = 0
let spe = 0
let speh = 0
let tco = 1000

if mc = 0
  * ---- the zero-charge search, vctrl held (the nominal run and the fit) ----
  let k = 0
  foreach vcv $vclist
    set ks = "$&k"
    alterparam vc = $vcv
    * run a at fb offset 0, run b at -qa / 650 uA (at least 5 ps away), run c at their secant zero
    * when b neither brackets the zero with a nor lands within 3 ps of it; runs d to j only when c
    * does not meet that test either (each at the secant zero of the last two, within +-1 ns);
    * (o1, q1) and (o2, q2) are the last two runs
    set on = 0
    set o1 = 0
    set q1 = 0
    set n = 0
    set why = none
    foreach run a b c d e f g h i j
      alterparam toff = $on
      reset
      option method=trap reltol=1e-4 abstol=1e-14 chgtol=1e-17
      * tstep 10 ps: ngspice's first step is tstep / 100, here 0.1 ps; no measure reads the print
      * points, and tmax holds every step at 100 ps or less. With tstep 1 ps (a first step of
      * 0.01 ps) the drawn oscillator's extraction stopped the run at vctrl 1.3 V at tt, "Timestep
      * too small ... vb4#branch" at 1.1e-14 s: the bank bit 4's source carries the gate currents of
      * 32 one-finger switches and its wiring's coupling (0.35 fF to vtune, which slides once the
      * .ic lets it go), about 1e-13 A, which its Newton test must hold within abstol (1e-14 A) at
      * steps where each node's round-off is magnified by C / h; each cut of the step made that worse
      * (the design notes, "cp", failure "The pfdcp bench stopped at tt on the extraction").
      tran 10p 7.16667e-09 0 100p
      meas tran qx integ i(vm) from=5.00000e-10 to=7.16667e-09 >> meas.log
      meas tran ib0 find v(ib_cp) at=1e-10 >> meas.log
      meas tran ib1 find v(ib_cp) at=7.15667e-09 >> meas.log
      let npt = length(time)
      let tend = time[npt - 1]
      let dib = abs(ib1 - ib0)
      set np = "$&npt"
      set te = "$&tend"
      set dr = "$&dib"
      set q = "$&qx"
      echo probe $ks $run: $on $q $np
      * a run cut short (ngspice stops a transient it cannot continue, and the control goes on)
      if $te < 7.16e-09
        echo pfdcp error: search run $run at vctrl $vcv stopped at $te s before its end at 7.17 ns
        let failed = 1
      end
      set more = 0
      if $n = 0
        let nx = -$q / 6.5e-04
        if abs(nx) < 5e-12
          let nx = 5e-12
        end
        set next = "$&nx"
        set more = 1
      end
      if $n = 1
        let sl = ($q - $q1) / ($on - $o1)
        let far = abs($q) - 3e-12 * abs(sl)
        let same = $q1 * $q
        if (far > 0) & (same > 0)
          let nx = $on - $q / sl
          set next = "$&nx"
          set more = 1
        end
      end
      if $n > 1
        * from c on: stop where the zero of the last two runs lies between them or within 3 ps of
        * the last (the test after the search); else, up to run j, a further run at that zero
        * within +-1 ns
        let dq = $q - $q1
        if dq = 0
          set why = flat
        else
          let sl = dq / ($on - $o1)
          let nx = $on - $q / sl
          let same = $q1 * $q
          let far = abs(nx - $on) - 3e-12
          if (same > 0) & (far > 0)
            let nx = nx + (-1e-09 - nx)*(nx lt -1e-09)
            let nx = nx + (1e-09 - nx)*(nx gt 1e-09)
            if $n = 9
              set why = runs
            else
              if abs(nx - $on) < 1e-15
                set why = reach
              else
                set next = "$&nx"
                set more = 1
              end
            end
          end
        end
      end
      if $more = 0
        * the up pulse at the last offset, from up's rise to its fall; ref's rise to up's (fit only)
        meas tran upr when v(up)=$&th rise=1 from=5.00000e-10 >> meas.log
        meas tran upf when v(up)=$&th fall=1 from=5.00000e-10 >> meas.log
        meas tran trr when v(ref)=$&th rise=1 from=5.00000e-10 >> meas.log
        let wup = upf - upr
        let pdl = upr - trr
        set wup = "$&wup"
        set pdl = "$&pdl"
      end
      destroy all
      let npts = npts + $np
      let maxdrift = maxdrift + ($dr - maxdrift)*($dr gt maxdrift)
      let ndrift = ndrift + 1
      set o2 = $on
      set q2 = $q
      if $more = 0
        break
      end
      set o1 = $on
      set q1 = $q
      set on = $next
      let nn = $n + 1
      set n = "$&nn"
    end
    let slope = ($q2 - $q1) / ($o2 - $o1)
    let oz = $o2 - $q2 / slope
    let lo = $o1 + ($o2 - $o1)*($o2 lt $o1)
    let hi = $o1 + ($o2 - $o1)*($o2 gt $o1)
    let inside = (oz ge lo) and (oz le hi)
    let near = abs(oz - $o2) lt 3e-12
    if (slope > 0) & (inside | near)
      echo vctrl $vcv: zero-charge offset $&oz s, slope $&slope A, up pulse $wup s, ref to up $pdl s
    else
      if (slope < 0) & (inside | near)
        echo pfdcp error: the net charge falls as fb lags (slope $&slope A at $&oz s): the pump polarity is reversed at vctrl $vcv
      else
        echo pfdcp error: the zero-charge search did not converge at vctrl $vcv ($why; last runs at $o1 and $o2 s)
      end
      let failed = 1
    end
    if fit
      echo "fit_offset_held_s = $&oz"
      echo "fit_slope_a = $&slope"
      echo "fit_reset_s = $wup"
      echo "fit_delay_s = $pdl"
    end
    let vcs[k] = $vcv
    let ozs[k] = oz
    let sls[k] = slope
    let wups[k] = $wup
    let aoz = abs(oz)*1e12
    let speh = speh + (aoz - speh)*(aoz gt speh)
    let k = k + 1
  end
end

* ---- the row: the zero-charge offset in lock, the pump driving its real filter ----
alterparam on_held = 0
alterparam on_filt = 1
alterparam on_hold = 1
alterparam on_short = 1
let k = 0
foreach vcv $vclist
  set ks = "$&k"
  alterparam vc = $vcv
  * run a at the held zero (nominal) or 0 (sample), run b at a - qa / 300 uA (at least 5 ps
  * away), run c at their secant zero when b neither brackets the zero with a nor lands within
  * 3 ps of it; runs d to j only when c does not meet that test either (each at the secant zero
  * of the last two, within +-1 ns); (o1, q1) and (o2, q2) are the last two runs
  if mc = 0
    let x = ozs[k]
    set on = "$&x"
  else
    set on = 0
  end
  set o1 = 0
  set q1 = 0
  set n = 0
  set why = none
  foreach run a b c d e f g h i j
    alterparam toff = $on
    reset
    option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
    * tstep 10 ps: the first step 0.1 ps, as in the held search (design failure 16)
    tran 10p 7.16667e-09 0 100p
    meas tran qx integ i(vm) from=5.00000e-10 to=7.16667e-09 >> meas.log
    meas tran ib0 find v(ib_cp) at=1e-10 >> meas.log
    meas tran ib1 find v(ib_cp) at=7.15667e-09 >> meas.log
    meas tran tcx find v(tcorner) at=1e-10 >> meas.log
    let npt = length(time)
    let tend = time[npt - 1]
    let dib = abs(ib1 - ib0)
    let v0 = v(vctrl)[0]
    set v0s = "$&v0"
    set np = "$&npt"
    set te = "$&tend"
    set dr = "$&dib"
    set q = "$&qx"
    set tcs = "$&tcx"
    echo lock $ks $run: $on $q $np
    if $te < 7.16e-09
      echo pfdcp error: lock run $run at vctrl $vcv stopped at $te s before its end at 7.17 ns
      let failed = 1
    end
    if abs($v0s - $vcv) > 1e-3
      echo pfdcp error: no operating point at vctrl $vcv for the lock run $run
      let failed = 1
    end
    set more = 0
    if $n = 0
      let dx = -$q / 3.0e-04
      if abs(dx) < 5e-12
        let dx = 5e-12
      end
      let nx = $on + dx
      set next = "$&nx"
      set more = 1
    end
    if $n = 1
      let sl = ($q - $q1) / ($on - $o1)
      let far = abs($q) - 3e-12 * abs(sl)
      let same = $q1 * $q
      if (far > 0) & (same > 0)
        let nx = $on - $q / sl
        set next = "$&nx"
        set more = 1
      end
    end
    if $n > 1
      let dq = $q - $q1
      if dq = 0
        set why = flat
      else
        let sl = dq / ($on - $o1)
        let nx = $on - $q / sl
        let same = $q1 * $q
        let far = abs(nx - $on) - 3e-12
        if (same > 0) & (far > 0)
          let nx = nx + (-1e-09 - nx)*(nx lt -1e-09)
          let nx = nx + (1e-09 - nx)*(nx gt 1e-09)
          if $n = 9
            set why = runs
          else
            if abs(nx - $on) < 1e-15
              set why = reach
            else
              set next = "$&nx"
              set more = 1
            end
          end
        end
      end
    end
    destroy all
    let tco = $tcs
    let npts = npts + $np
    let maxdrift = maxdrift + ($dr - maxdrift)*($dr gt maxdrift)
    let ndrift = ndrift + 1
    set o2 = $on
    set q2 = $q
    if $more = 0
      break
    end
    set o1 = $on
    set q1 = $q
    set on = $next
    let nn = $n + 1
    set n = "$&nn"
  end
  let slope = ($q2 - $q1) / ($o2 - $o1)
  let oz = $o2 - $q2 / slope
  let lo = $o1 + ($o2 - $o1)*($o2 lt $o1)
  let hi = $o1 + ($o2 - $o1)*($o2 gt $o1)
  let inside = (oz ge lo) and (oz le hi)
  let near = abs(oz - $o2) lt 3e-12
  if (slope > 0) & (inside | near)
    echo vctrl $vcv in lock on its filter: zero-charge offset $&oz s, slope $&slope A
  else
    if (slope < 0) & (inside | near)
      echo pfdcp error: the net charge on the filter falls as fb lags (slope $&slope A at $&oz s): the pump polarity is reversed at vctrl $vcv
    else
      echo pfdcp error: the search in lock did not converge at vctrl $vcv ($why; last runs at $o1 and $o2 s)
    end
    let failed = 1
  end
  if fit
    echo "fit_offset_filter_s = $&oz"
  end
  let vcs[k] = $vcv
  let ozf[k] = oz
  let slf[k] = slope
  let aoz = abs(oz)*1e12
  let spe = spe + (aoz - spe)*(aoz gt spe)
  if fit = 0
    let x = oz*1e12
    if k = 0
      echo "offset_lock_0p5_ps = $&x"
    end
    if k = 1
      echo "offset_lock_0p9_ps = $&x"
    end
    if k = 2
      echo "offset_lock_1p3_ps = $&x"
    end
  end
  let k = k + 1
end
if (ndrift < 2*nvc*(2 - mc)) | (maxdrift > 2e-3)
  echo pfdcp error: the bias was not steady in the search runs (ib_cp moved $&maxdrift V)
  let failed = 1
end
rusage all
echo "spe_points = $&npts"
if (failed = 0) & (fit = 0)
  echo "static_phase_error_ps = $&spe"
  if mc = 0
    echo "static_phase_error_held_ps = $&speh"
  end
end
* fast_hot (1.89 V, 125 C) and slow_cold (1.71 V, -40 C): only the row static_phase_error is
* judged there (the locked limits), so the nominal run stops after the searches and the share
* the own check's wrapper (benches/pfdcp_lock.sp, lock_only = 1) stops there at every corner
let lko = @vlko[dc]
let only = ((vd gt 1.85) & (tco gt 100)) | ((vd lt 1.75) & (tco lt 0)) | (lko gt 0)

if (mc = 0) & (failed = 0)
  * ---- the share: the pump's charge slope on its real filter, from vc0 (0.9 V; fit_vc) ----
  if fit
    let kz = 0
  else
    let kz = 1
  end
  let vc0 = vcs[kz]
  let ofilt = ozf[kz]
  let fo = vector(3)
  let fq = vector(3)
  let fo[0] = ofilt - 20e-12
  let fo[1] = ofilt
  let fo[2] = ofilt + 20e-12
  alterparam vc = $&vc0
  let j = 0
  repeat 3
    let foj = fo[j]
    set fos = "$&foj"
    alterparam toff = $fos
    reset
    option method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-16
    tran 1p 2.05000e-08 0 100p
    meas tran qf integ i(vm) from=7.16667e-09 to=2.05000e-08 >> meas.log
    set qfs = "$&qf"
    let v0 = v(vctrl)[0]
    set v0s = "$&v0"
    destroy all
    if abs($v0s - vc0) > 1e-3
      echo pfdcp error: no operating point at vctrl $&vc0 for the filter's charge
      let failed = 1
    end
    let fq[j] = $qfs / 2
    echo filter charge: offset $fos s, $qfs C over 2 cycles
    let j = j + 1
  end
  let fslope = (fq[2] - fq[0]) / (fo[2] - fo[0])
  * the held slope over the same span: vctrl held at vc0, fb at the held zero -+20 ps (the held
  * search's settings). The search's own slope is the secant of its last two runs, a few ps apart
  * near the zero, where the net charge is a few fC: the same pump on two netlists that differ only
  * in how identical devices are written (fingers, or one device with m) gave 695.0 and 679.8 uA
  * at tt, and so a share of 0.557 and 0.571 (the model bench in the CI runs of e88be9d and
  * 0ad8a4b; the filter's slope 387.2 and 388.1 uA); a line over 40 ps does not hang on a few fC
  let hzo = ozs[kz]
  let ho = vector(2)
  let hq = vector(2)
  let ho[0] = hzo - 20e-12
  let ho[1] = hzo + 20e-12
  alterparam on_held = 1
  alterparam on_filt = 0
  let j = 0
  repeat 2
    let hoj = ho[j]
    set hos = "$&hoj"
    alterparam toff = $hos
    reset
    option method=trap reltol=1e-4 abstol=1e-14 chgtol=1e-17
    tran 10p 7.16667e-09 0 100p
    meas tran qh integ i(vm) from=5.00000e-10 to=7.16667e-09 >> meas.log
    set qhs = "$&qh"
    let tend = time[length(time) - 1]
    set te = "$&tend"
    destroy all
    if $te < 7.16e-09
      echo pfdcp error: held slope run at $hos s stopped at $te s before its end at 7.17 ns
      let failed = 1
    end
    let hq[j] = $qhs
    echo held charge: offset $hos s, $qhs C
    let j = j + 1
  end
  alterparam on_held = 0
  alterparam on_filt = 1
  let hslope = (hq[1] - hq[0]) / (ho[1] - ho[0])
  let share = fslope / hslope
  if hslope le 0
    echo pfdcp error: the held charge slope about the held zero is not positive
    let failed = 1
  end
  if fslope > 0
    echo vctrl $&vc0 on the real filter: charge slope $&fslope A, share $&share
  else
    echo pfdcp error: the charge slope on the filter is not positive
    let failed = 1
  end
  if fit
    echo "fit_slope_filter_a = $&fslope"
    echo "fit_slope_held_a = $&hslope"
    rusage all
  end
end

if (mc = 0) & (fit = 0) & (failed = 0)
  let x = wups[1]*1e12
  echo "reset_ps = $&x"
  let x = hslope*1e6
  echo "icp_slope_ua = $&x"
  let x = ofilt*1e12
  echo "offset_filter_ps = $&x"
  echo "icp_share = $&share"
end

if (mc = 0) & (fit = 0) & (failed = 0) & (only = 0)

  * ---- review L1: the offset after a one-sided stretch, on the real filter from 0.9 V ----
  * ref leads fb by 1 ns for 150 cycles (to tret = td + 150 T = 1.001 us), then fb returns to the
  * filter's own zero
  alterparam on_rec = 1
  alterparam tret = 1.001e-06
  alterparam toff = 1e-9
  alterparam npa = 150
  alterparam td2 = 1.001e-06
  alterparam toff2 = $&ofilt
  reset
  option method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-16
  tran 1p 3.06100e-06 0 200p
  rusage all
  meas tran q0 integ i(vm) from=1.50050e-06 to=1.55383e-06 >> meas.log
  meas tran v0 avg v(vctrl) from=1.50050e-06 to=1.55383e-06 >> meas.log
  meas tran t0 find v(xcp.vt) at=1.50050e-06 >> meas.log
  meas tran q1 integ i(vm) from=2.00050e-06 to=2.05383e-06 >> meas.log
  meas tran v1 avg v(vctrl) from=2.00050e-06 to=2.05383e-06 >> meas.log
  meas tran t1 find v(xcp.vt) at=2.00050e-06 >> meas.log
  meas tran q2 integ i(vm) from=3.00050e-06 to=3.05383e-06 >> meas.log
  meas tran v2 avg v(vctrl) from=3.00050e-06 to=3.05383e-06 >> meas.log
  meas tran t2 find v(xcp.vt) at=3.00050e-06 >> meas.log
  meas tran vts find v(xcp.vt) at=1.00100e-06 >> meas.log
  meas tran vt0 find v(xcp.vt) at=1.00000e-09 >> meas.log
  meas tran vcst avg v(vctrl) from=9.34333e-07 to=1.00100e-06 >> meas.log
  let npt = length(time)
  echo recovery: trim vt $&vt0 V at the start, $&vts V at the stretch's end (vctrl $&vcst V); $&npt points
  set rq0 = "$&q0"
  set rq1 = "$&q1"
  set rq2 = "$&q2"
  set rv0 = "$&v0"
  set rv1 = "$&v1"
  set rv2 = "$&v2"
  let v0 = v(vctrl)[0]
  set v0s = "$&v0"
  echo recovery: trim vt $&t0 $&t1 $&t2 V at the readings
  destroy all
  if abs($v0s - 0.9) > 1e-3
    echo pfdcp error: no operating point at vctrl 0.9 for the recovery
    let failed = 1
  end
  let rq = vector(3)
  let rv = vector(3)
  let rq[0] = $rq0 / 8
  let rq[1] = $rq1 / 8
  let rq[2] = $rq2 / 8
  let rv[0] = $rv0
  let rv[1] = $rv1
  let rv[2] = $rv2
  let worst = 0
  let j = 0
  foreach nm 0p5us 1us 2us
    let ozr = ofilt - rq[j] / fslope
    * the zero in lock at this vctrl, linear between the three points, held at the ends
    let x = rv[j]
    let zr = ozf[0]
    if x > vcs[0]
      let zr = ozf[0] + (ozf[1] - ozf[0]) * (x - vcs[0]) / (vcs[1] - vcs[0])
    end
    if x > vcs[1]
      let zr = ozf[1] + (ozf[2] - ozf[1]) * (x - vcs[1]) / (vcs[2] - vcs[1])
    end
    if x > vcs[2]
      let zr = ozf[2]
    end
    let ref = zr
    let d = abs(ozr - ref)
    let worst = worst + (d - worst)*(d gt worst)
    let qj = rq[j]
    echo recovery $nm: net charge $&qj C a cycle, vctrl $&x V
    let ozr = ozr*1e12
    let ref = ref*1e12
    echo "offset_after_{$nm}_ps = $&ozr"
    echo "offset_ref_{$nm}_ps = $&ref"
    let j = j + 1
  end
  let worst = worst*1e12
  echo "offset_recovery_ps = $&worst"

  * ---- the oscillator's gain: the oscillator alone on the bias cell ----
  alterparam on_rec = 0
  alterparam tret = 1
  alterparam toff = 0
  alterparam npa = 0
  alterparam td2 = 1
  alterparam toff2 = 0
  alterparam clk = 0
  alterparam on_held = 1
  alterparam on_filt = 0
  alterparam on_hold = 0
  alterparam on_short = 0
  alterparam on_osc = 1
  alterparam ikick = 200u
  * one table of runs (code rc, vtune rv), filled in three stages: codes 0, 8, 16, 24, 31 at
  * 0.9 V; then up to 4 codes at 0.9 V around the crossing; then the band nearest 4.8 GHz at
  * 50 mV either side of 0.5, 0.9 and 1.3 V
  let rc = vector(15)
  let rv = vector(15)
  let rf = vector(15)
  let rc[0] = 0
  let rc[1] = 8
  let rc[2] = 16
  let rc[3] = 24
  let rc[4] = 31
  let j = 0
  repeat 5
    let rv[j] = 0.9
    let j = j + 1
  end
  let nrun = 5
  let end2 = 99
  let minf = 1e12
  let j = 0
  while j < nrun
    let c = rc[j]
    let vt = rv[j]
    alterparam vc = $&vt
    reset
    option method=trap reltol=1e-4 abstol=1e-12 chgtol=1e-14
    let bb0 = vd*(floor(c/1) - 2*floor(c/2))
    let bb1 = vd*(floor(c/2) - 2*floor(c/4))
    let bb2 = vd*(floor(c/4) - 2*floor(c/8))
    let bb3 = vd*(floor(c/8) - 2*floor(c/16))
    let bb4 = vd*(floor(c/16) - 2*floor(c/32))
    alter vb0 dc = $&bb0
    alter vb1 dc = $&bb1
    alter vb2 dc = $&bb2
    alter vb3 dc = $&bb3
    alter vb4 dc = $&bb4
    tran 4p 14n 0 4p
    let vdf = v(tankp) - v(tankn)
    meas tran ta when vdf=0 rise=20 >> meas.log
    meas tran tb when vdf=0 rise=50 >> meas.log
    let fosc = 30/(tb - ta)
    set fos = "$&fosc"
    destroy all
    let rf[j] = $fos
    let minf = minf + ($fos - minf)*($fos lt minf)
    echo oscillator: code $&c, vtune $&vt V: $fos Hz
    let j = j + 1
    if j = 5
      * the band nearest 4.8 GHz: interpolate the code (f falls as the code rises); past an end
      * of the range, that end (this oscillator carries no buffer or divider and sits above the
      * loaded one: at fast, code 31 gave 4.817 GHz in the CI run of 29d1a66)
      if (rf[0] ge 4.8e9) & (rf[4] le 4.8e9)
        let cest = 0
        let i = 0
        repeat 4
          if (rf[i] ge 4.8e9) & (rf[i+1] le 4.8e9)
            let cest = rc[i] + (rc[i+1] - rc[i]) * (rf[i] - 4.8e9) / (rf[i] - rf[i+1])
          end
          let i = i + 1
        end
      else
        if rf[4] > 4.8e9
          let cest = 31
        else
          let cest = 0
        end
        echo pfdcp: 4.8 GHz outside the bands at vtune 0.9 V; the nearest band is at code $&cest
      end
      * floor - 1 to floor + 2, within 0 to 31, each once
      let dd = -1
      repeat 4
        let c = floor(cest) + dd
        let c = c + (0 - c)*(c lt 0)
        let c = c + (31 - c)*(c gt 31)
        if (nrun = 5) or (c > rc[nrun-1])
          let rc[nrun] = c
          let rv[nrun] = 0.9
          let nrun = nrun + 1
        end
        let dd = dd + 1
      end
      let end2 = nrun
    end
    if j = end2
      let band = rc[5]
      let best = abs(rf[5] - 4.8e9)
      let i = 6
      while i < end2
        if abs(rf[i] - 4.8e9) < best
          let best = abs(rf[i] - 4.8e9)
          let band = rc[i]
        end
        let i = i + 1
      end
      echo "band_code = $&band"
      let i = 0
      repeat 6
        let rc[nrun + i] = band
        let i = i + 1
      end
      let rv[nrun] = 0.45
      let rv[nrun + 1] = 0.55
      let rv[nrun + 2] = 0.85
      let rv[nrun + 3] = 0.95
      let rv[nrun + 4] = 1.25
      let rv[nrun + 5] = 1.35
      let nrun = nrun + 6
    end
  end
  let c = band
  let kv = vector(3)
  let kv[0] = (rf[end2 + 1] - rf[end2]) / 0.1
  let kv[1] = (rf[end2 + 3] - rf[end2 + 2]) / 0.1
  let kv[2] = (rf[end2 + 5] - rf[end2 + 4]) / 0.1
  let x = kv[1]/1e6
  echo "kvco_mhz_v = $&x"
  let x = kv[0]/1e6
  echo "kvco_0p5_mhz_v = $&x"
  let x = kv[2]/1e6
  echo "kvco_1p3_mhz_v = $&x"
  if (minf le 1e9)
    echo pfdcp error: an oscillator frequency is missing or wrong
    let failed = 1
  end

  * ---- the balanced state: pfd + cp at each vctrl's zero in lock, into the filter and
  *      the oscillator's varactors (tank on the coil, no tail current, the bank's code 0) ----
  alterparam clk = 1
  alterparam ikick = 0
  alterparam on_osc = 0
  alterparam on_held = 0
  alterparam on_filt = 1
  alterparam on_hold = 1
  alterparam on_short = 0
  let spur = -1e9
  let a1t = 0
  let a1c = 0
  let j = 0
  repeat 3
    let x = vcs[j]
    set vcj = "$&x"
    let x = ozf[j]
    set ozj = "$&x"
    alterparam vc = $vcj
    alterparam toff = $ozj
    reset
    option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
    tran 1p 9.43333e-08 0 10p
    meas tran ipc avg i(vpc) from=5.10000e-08 to=9.10000e-08 >> meas.log
    set ipcs = "$&ipc"
    * the run must start from its operating point with the .ic (vctrl at vc), not from ngspice's
    * fallback, a transient that leaves the .ic out
    let v0 = v(vctrl)[0]
    set v0s = "$&v0"
    linearize v(vtune) v(vctrl)
    * the last 6 whole cycles (51 to 91 ns), a line removed, the fref line
    let m = (time ge 5.1e-08) and (time lt 9.1e-08)
    let nm = mean(m)
    let tm = mean(m*time)/nm
    let wt = 2*pi*150e6*time
    let y = v(vtune)
    let ym = mean(m*y)/nm
    let b = mean(m*(time - tm)*(y - ym)) / mean(m*(time - tm)^2)
    let r = y - ym - b*(time - tm)
    let cr = mean(m*r*cos(wt))/nm
    let ci = mean(m*r*sin(wt))/nm
    let a1 = 2*sqrt(cr^2 + ci^2)
    set at = "$&a1"
    set mvt = "$&ym"
    let y = v(vctrl)
    let ym = mean(m*y)/nm
    let b = mean(m*(time - tm)*(y - ym)) / mean(m*(time - tm)^2)
    let r = y - ym - b*(time - tm)
    let cr = mean(m*r*cos(wt))/nm
    let ci = mean(m*r*sin(wt))/nm
    let a1 = 2*sqrt(cr^2 + ci^2)
    set ac = "$&a1"
    destroy all
    if abs($v0s - $vcj) > 1e-3
      echo pfdcp error: no operating point at vctrl $vcj in the balanced state
      let failed = 1
    end
    let kj = kv[j]
    let sp = 20*log10(abs(kj) * $at / (2*150e6))
    echo balanced, vctrl $vcj: A1 vtune $at V, vctrl $ac V, spur $&sp dBc (Kvco $&kj Hz/V, mean vtune $mvt V, supply $ipcs A)
    let spur = spur + (sp - spur)*(sp gt spur)
    let a1t = a1t + ($at - a1t)*($at gt a1t)
    let a1c = a1c + ($ac - a1c)*($ac gt a1c)
    if j = 1
      let ipc1 = $ipcs
    end
    let j = j + 1
  end
  echo "spur_dbc = $&spur"
  let x = abs(ipc1)*vd*1e3
  echo "pfdcp_power_mw = $&x"
  let x = a1t*1e6
  echo "a1_vtune_uv = $&x"
  let x = a1c*1e6
  echo "a1_vctrl_uv = $&x"

  * ---- the filter's AC response with the varactors (band 0, tank on the coil), 0.9 V bias ----
  alterparam clk = 0
  alterparam toff = 0
  alterparam on_held = 1
  alterparam on_filt = 0
  alterparam on_hold = 0
  alterparam on_hin = 1
  alterparam on_acb = 1
  alterparam vc = 0.9
  reset
  option reltol=1e-5 abstol=1e-12 chgtol=1e-14
  op
  let x = v(tcorner)
  set tcs = "$&x"
  destroy all
  ac dec 200 10k 2g
  let z = v(vtune)
  wrdata lpf_ac.txt real(z) imag(z)
  destroy all
  echo pfdcp: AC of the filter written (lpf_ac.txt)

  * ---- DC: the pump with up or dn held on into 0.9 V, R1 in place, at -40, 27, 125 C ----
  alterparam on_acb = 0
  alterparam on_filt = 1
  alterparam on_r1i = 1
  reset
  option reltol=1e-5 abstol=1e-12 chgtol=1e-14
  let havec = 0
  foreach tc -40 27 125
    option temp = $tc
    alter vu1 dc = $&vd
    alter vu1b dc = 0
    alter vd1 dc = 0
    alter vd1b dc = $&vd
    op
    let x = i(vm)
    set iu = "$&x"
    let x = (v(xlpf.vz) - v(lin))/100u
    set r1 = "$&x"
    destroy all
    alter vu1 dc = 0
    alter vu1b dc = $&vd
    alter vd1 dc = $&vd
    alter vd1b dc = 0
    op
    let x = i(vm)
    set idn = "$&x"
    destroy all
    if $iu * $idn >= 0
      echo pfdcp error: up and down currents not opposite at $tc C: $iu $idn
      let failed = 1
    end
    echo $tc C: Icp up $iu A, down $idn A, R1 $r1 Ohm
    let icpr1 = abs($idn) * $r1
    if $tc = -40
      echo "icp_r1_v_m40 = $&icpr1"
    end
    if $tc = 27
      echo "icp_r1_v_27 = $&icpr1"
    end
    if $tc = 125
      echo "icp_r1_v_125 = $&icpr1"
    end
    if $tc = $tcs
      set icorner = $idn
      let havec = 1
    end
  end
  * Icp at the corner's own temperature
  if havec = 0
    echo pfdcp error: the corner's temperature $tcs C is not one of the DC points
    let failed = 1
  else
    let x = abs($icorner)*1e6
    echo "icp_ua = $&x"
  end
end
if mc = 0
  if (fit = 0) & (only = 1)
    echo pfdcp: nominal run - searches only
  else
    echo pfdcp: nominal run
  end
else
  echo pfdcp: mismatch sample
end
rusage all
.endc
.end
