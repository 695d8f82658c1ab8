sens_cmldiv_b: the smallest input sine at which the drawn cmldiv_b divides by 2, 1.9 to 3.1 GHz
* Row sensitivity (sens.worst_swing_mv, signoff/cmldiv_b.limits.toml): for each input frequency,
* 1.9 to 3.1 GHz in 0.2 GHz steps, the smallest sine amplitude (peak, a side; the two sides in
* antiphase about 1.4 V, the common mode of cmldiv_a's outputs) at which cmldiv_b divides by 2
* with no missed or extra edge over 64 output cycles; the figure is the largest of the seven.
* Search: a first run at 500 mV, then a bisection of 6 steps between 20 and 500 mV (7.5 mV
* resolution); the figure is the smallest amplitude seen to pass. A frequency that fails at
* 500 mV prints 1000 (no division within the search range).
* One run: start-up of 32 input cycles (the latches leave their symmetric state on a 20 aC kick
* into outp, as in benches/chain.py), then a window of exactly 128 input cycles = 64 output
* cycles, on a uniform grid of 50 points an input cycle (trap, time step at most T/50), starting
* within the next output cycle where the output is clear of the thresholds at both ends. The block
* divides when v(outp) - v(outn) crosses, in that window, 0 upward and downward, +0.2 V upward
* and -0.2 V downward exactly 64 times each: a missed edge leaves fewer, a glitch or a chattering
* edge more, and an output under 0.2 V none. The edges must also hold their phase to the input:
* the window's second half repeats its first (rms difference under 10 % of the output's rms).
* The latches run on their own (tail-less, as cmldiv_a's), so a count alone would pass an
* unlocked output whose period is near the input's half; each run starts from the deck as written
* (reset), as cmldiv_a's deck found both needed.
* Load: cml2cmos's input network (fixture, from its schematic). vb_div: the bias cell's replica
* branch (fixture, 200 uA into the diode-connected nfet_01v8_lvt), at this corner's models.
* The inputs are AC-coupled inside the block, so their common mode only sets the bottom plates'
* DC level; 1.4 V is cmldiv_a's at tt.
.include fixtures/cml2cmos_input.sp
.include fixtures/vb_div_replica.sp

Vdd vdd 0 {vdd}
* cmldiv_a's outputs: amplitude and frequency are set in .control
Vinp inp 0 SIN(1.4 0.5 2.4e9)
Vinn inn 0 SIN(1.4 -0.5 2.4e9)
Xbias vdd 0 vb_div vb_div_replica
Xdut vdd 0 vb_div inp inn outp outn cmldiv_b
Xload vdd 0 outp outn cml2cmos_input
* start kick: picks a side of the tail-less latches' symmetric equilibrium (20 aC, a few mV)
Ik 0 outp PULSE(0 1u 20p 1p 1p 20p 1)

.options method=trap

.control
set num_threads=1
save outp outn
set worst = 0
set k = 0
foreach fn 1p9 2p1 2p3 2p5 2p7 2p9 3p1
  let f = 1.9e9 + 0.2e9*$k
  set fs = "$&f"
  let tstep = 1/(50*f)
  let tstop = 162/f
  set ts = "$&tstep"
  set te = "$&tstop"
  set lo = 0.02
  set hi = 0.5
  set dead = 0
  set b = 0
  repeat 7
    if $b = 0
      let a = 0.5
    else
      let a = ($lo + $hi)/2
    end
    set av = "$&a"
    * each run from the deck as written: without reset, the operating point starts from the last
    * run's state (cmldiv_a's deck at slow, 5.4 GHz: 80 or 147.5 mV with the history)
    reset
    alter @vinp[sin] = [ 1.4 $av $fs ]
    alter @vinn[sin] = [ 1.4 -$av $fs ]
    tran $ts $te 0 $ts
    linearize outp outn
    let d = v(outp) - v(outn)
    * the window starts at the first point of the 33rd input cycle's output period where the
    * output is well clear of the thresholds both there and 64 output cycles on, so no crossing
    * straddles the window's ends (a crossing on the edge counted 63 or 65 as the settling drifts)
    let a1 = d[1600,1699]
    let a2 = d[8000,8099]
    let good = (abs(a1) gt 0.5) and (abs(a2) gt 0.5) and (a1*a2 gt 0)
    set s = -1
    set j = 0
    repeat 100
      if $s < 0
        let gj = good[$j]
        if gj > 0.5
          let sj = 1600 + $j
          set s = "$&sj"
        end
      end
      let jj = $j + 1
      set j = "$&jj"
    end
    let ok = 0
    if $s > 0
      let i1 = $s + 6399
      let i2 = $s + 1
      let i3 = $s + 6400
      let i4 = $s + 3200
      set i1 = "$&i1"
      set i2 = "$&i2"
      set i3 = "$&i3"
      set i4 = "$&i4"
      let d1 = d[$s,$i1]
      let d2 = d[$i2,$i3]
      let u0 = mean((d1 le 0) and (d2 gt 0))*6400
      let n0 = mean((d1 ge 0) and (d2 lt 0))*6400
      let uh = mean((d1 le 0.2) and (d2 gt 0.2))*6400
      let nh = mean((d1 ge -0.2) and (d2 lt -0.2))*6400
      let e = d[$i4,$i3] - d[$s,$i4]
      let dw = d[$s,$i3]
      let drift = sqrt(mean(e*e)/mean(dw*dw))
      let ok = (abs(u0 - 64) lt 0.5) and (abs(n0 - 64) lt 0.5) and (abs(uh - 64) lt 0.5) and (abs(nh - 64) lt 0.5) and (drift lt 0.1)
    end
    if ok
      set hi = "$av"
    else
      set lo = "$av"
      if $b = 0
        set dead = 1
      end
    end
    destroy all
    let bb = $b + 1
    set b = "$&bb"
  end
  if $dead = 1
    let mv = 1000
  else
    let mv = 1000*$hi
  end
  echo "swing_mv_$fn = $&mv"
  if mv > $worst
    set worst = "$&mv"
  end
  let kk = $k + 1
  set k = "$&kk"
end
echo "worst_swing_mv = $worst"
.endc
.end
