* sign: the loop's sign, the detector and pump into the filter and the oscillator's gain (typical)
* An own test, not a row of the specification: the loop corrects a phase error only if a reference
* that leads the feedback raises the oscillator's frequency (the feedback's edges then come earlier).
* That sign is the product of two: the pump's (ref leading fb moves vtune up) and the oscillator's
* gain (f rises with vtune). Run by `make sign-bench` from the project's root, at tt, 1.8 V, 27 C,
* on the kit's models and the cells' schematics (cells/*.sp); the circuit is the detector-and-pump
* bench's own (benches/fixtures/detector_pump.sp: bias cell, pfd, cp at code 12, lpf, oscillator
* on the coil), joined as each part needs by its on_* parameters.
*  1. pfd + cp into the real filter with the varactors (tank tied to vdd, bank code 0, hold switch
*     open, as the detector-and-pump bench's filter runs), from vctrl = vtune = 0.9 V (.ic; the run
*     must start there): fb lags ref by 200 ps every cycle for 10 cycles (to 67.7 ns, just before
*     the 11th reference edge). sign_dvtune_mv: vtune at the end less 0.9 V. In 67 ns the charge
*     sits mostly on C2 and the varactors (R1 C1 is 276 ns): the proportional path's mean current
*     (about 20 uA) times R1 moves vtune by some 0.1 to 0.2 V (+171 mV on the clean design, 22
*     Dec 2026), within the pump's range either way.
*     Gear, reltol 1e-3, abstol 1e-13, chgtol 1e-16, steps at most 100 ps.
*  2. The oscillator alone on the bias cell, vtune held at 0.85 and 0.95 V, bank code 16 (mid
*     range): f from the 20th to the 50th rising zero crossing of tankp - tankn after a 200 uA
*     kick (tran 4 ps, 14 ns; trap, reltol 1e-4), as the detector-and-pump bench's gain runs.
*     sign_kvco_mhz_v: the slope (+113 MHz/V on the clean design).
*  loop_sign = 1 when both are of one sign (the loop corrects), -1 when of opposite signs; 0 when
*     either is under its floor (1 mV, 5 MHz/V): no sign seen.
* A failed check prints "sign bench: ..." and no loop_sign; the Makefile's target fails unless
* loop_sign = 1 is printed. Measures' own lines go to meas.log (in build/sign, where it runs).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../cells/bias.sp
.include ../cells/pfd.sp
.include ../cells/cp.sp
.include ../cells/lpf.sp
.include ../cells/hold_switch.sp
.include ../cells/vco.sp
.include fixtures/detector_pump.sp

.options method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
let failed = 0
let vd = @vdd[dc]

* ---- 1. ref leads fb by 200 ps for 10 cycles: the pump into the filter, from 0.9 V ----
alterparam on_held = 0
alterparam on_filt = 1
alterparam on_hold = 0
alterparam on_short = 1
alterparam vc = 0.9
alterparam toff = 200e-12
reset
option method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-16
tran 1p 6.76667e-08 0 100p
* (values kept as strings: vectors made while the transient's plot is current go with it)
let x = v(vctrl)[0]
set v0s = "$&x"
let nt = length(time)
let x = (v(vtune)[nt - 1] - 0.9)*1e3
set dvts = "$&x"
let x = (v(vctrl)[nt - 1] - 0.9)*1e3
set dvcs = "$&x"
destroy all
let dvt = $dvts
if abs($v0s - 0.9) > 1e-3
  echo sign bench: no operating point at vctrl 0.9 V (the run started at $v0s V)
  let failed = 1
end
echo pump: ref leading fb by 200 ps for 10 cycles moved vtune by $dvts mV and vctrl by $dvcs mV
echo "sign_dvtune_mv = $dvts"

* ---- 2. the oscillator's gain at code 16: vtune 0.85 and 0.95 V ----
alterparam clk = 0
alterparam toff = 0
alterparam on_held = 1
alterparam on_filt = 0
alterparam on_hold = 0
alterparam on_short = 0
alterparam on_osc = 1
alterparam ikick = 200u
let fs = vector(2)
let j = 0
foreach vt 0.85 0.95
  alterparam vc = $vt
  reset
  option method=trap reltol=1e-4 abstol=1e-12 chgtol=1e-14
  alter vb4 dc = $&vd
  tran 4p 14n 0 4p
  let vdf = v(tankp) - v(tankn)
  meas tran ta when vdf=0 rise=20 >> meas.log
  meas tran tb when vdf=0 rise=50 >> meas.log
  let fosc = 30/(tb - ta)
  set fos = "$&fosc"
  destroy all
  let fs[j] = $fos
  echo oscillator: code 16, vtune $vt V: $fos Hz
  let j = j + 1
end
if (fs[0] le 1e9) | (fs[1] le 1e9)
  echo sign bench: an oscillator frequency is missing or wrong
  let failed = 1
end
let kv = (fs[1] - fs[0])/0.1/1e6
echo "sign_kvco_mhz_v = $&kv"

if failed = 0
  let s = 0
  if (abs(dvt) ge 1) & (abs(kv) ge 5)
    let s = 1
    if dvt*kv < 0
      let s = -1
    end
  end
  echo "loop_sign = $&s"
  if s = 1
    echo sign bench: ref leading fb raises vtune and the oscillator frequency: the loop corrects
  end
  if s = -1
    echo sign bench: the loop sign is reversed: ref leading fb lowers the oscillator frequency
  end
  if s = 0
    echo sign bench: no sign seen (vtune or the oscillator frequency did not move)
  end
end
.endc
.end
