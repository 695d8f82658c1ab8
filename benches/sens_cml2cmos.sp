sens_cml2cmos: the smallest input sine at which the drawn cml2cmos gives one CMOS cycle an input cycle, 0.9 to 1.6 GHz
* Row sensitivity (sens.worst_swing_mv, signoff/cml2cmos.limits.toml): for each input frequency,
* 0.9 to 1.6 GHz in 0.1 GHz steps, the smallest sine amplitude (peak, a side; the two sides in
* antiphase about 1.4 V, the common mode of cmldiv_b's outputs) at which cml2cmos, loaded by the
* first tspcdiv, gives one rail-to-rail cycle (below 10 % and above 90 % of vdd) an input cycle
* with no missed or extra edge over 64 output cycles; the figure is the largest of the eight.
* Search: a first run at 500 mV, then a bisection of 6 steps between 20 and 500 mV (7.5 mV
* resolution); the figure is the smallest amplitude seen to pass. A frequency that fails at
* 500 mV prints 1000 (no conversion within the search range).
* One run: 16 input cycles for the self-bias to settle to the new amplitude (the input high-pass
* corner is near 300 MHz, under a cycle), then a window of exactly 64 input cycles = 64 output
* cycles, on a uniform grid of 80 points an input cycle (trap, time step at most T/80). The block
* converts when v(out) crosses, in that window, 90 % of vdd upward, 10 % downward and 50 % both
* ways exactly 64 times each: a missed edge or a cycle that is not rail to rail leaves fewer, a
* glitch or a chattering edge more.
* Load: the first tspcdiv as its schematic has it (its clock gates and wire loads), dividing
* (fixture; the route between the blocks is not drawn and not counted). No vb_div: the block
* biases itself.
* The inputs are AC-coupled inside the block, so their common mode only sets the bottom plates'
* DC level; 1.4 V is that of cmldiv_b's triode-loaded outputs at tt (as cmldiv_a's).
.include fixtures/tspcdiv_clock_input.sp

Vdd vdd 0 {vdd}
* cmldiv_b's outputs: amplitude and frequency are set in .control
Vinp inp 0 SIN(1.4 0.5 1.2e9)
Vinn inn 0 SIN(1.4 -0.5 1.2e9)
Xdut vdd 0 inp inn out cml2cmos
Xload vdd 0 out tspcdiv_clock_input

.options method=trap noinit

.control
set num_threads=1
save out
* thresholds as variables: vectors made by let stay in the plot that was current
let vd = @vdd[dc]
let th = 0.9*vd
let tl = 0.1*vd
let tm = 0.5*vd
set vth = "$&th"
set vtl = "$&tl"
set vtm = "$&tm"
set worst = 0
set k = 0
repeat 8
  let f = 0.9e9 + 0.1e9*$k
  set fs = "$&f"
  let tstep = 1/(80*f)
  let tstop = 80/f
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
    alter @vinp[sin] = [ 1.4 $av $fs ]
    alter @vinn[sin] = [ 1.4 -$av $fs ]
    tran $ts $te 0 $ts
    let tend = time[length(time)-1]
    set tendv = "$&tend"
    linearize out
    let n = length(time)
    * the window: points 1280 to 6400, input cycles 16 to 80
    let y = v(out)
    let y1 = y[1280,6399]
    let y2 = y[1281,6400]
    let uh = mean((y1 le $vth) and (y2 gt $vth))*5120
    let nl = mean((y1 ge $vtl) and (y2 lt $vtl))*5120
    let um = mean((y1 le $vtm) and (y2 gt $vtm))*5120
    let nm = mean((y1 ge $vtm) and (y2 lt $vtm))*5120
    * a run that stopped short of tstop, or a grid that is not the one expected, fails
    let done = ($tendv gt 0.999*$te) and (n gt 6400)
    let ok = done and (abs(uh - 64) lt 0.5) and (abs(nl - 64) lt 0.5) and (abs(um - 64) lt 0.5) and (abs(nm - 64) lt 0.5)
    if done = 0
      echo "simulation stopped at $tendv s of $te s, $fs Hz, $av V: counted as a failure"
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
  let fg = $fs/1e9
  if $dead = 1
    let smv = 1000
    echo "$&fg GHz: no conversion at 500 mV, counted as 1000 mV"
  else
    let smv = $hi*1000
    echo "$&fg GHz: smallest swing $&smv mV (peak, a side)"
  end
  if smv gt $worst
    set worst = "$&smv"
  end
  let kk = $k + 1
  set k = "$&kk"
end
echo "worst_swing_mv = $worst"
.endc
.end
