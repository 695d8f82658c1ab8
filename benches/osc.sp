osc: the oscillator's tuning range alone, every band at vtune 0.5 and 1.3 V (row range_margin)
* Row range_margin of the oscillator's own configuration (osc.range_margin_pct: the architecture,
* Figures): on the vco cell (its extraction once drawn, its schematic until then) with the coil's pi
* model, buf50 and cmldiv_a's input as fixtures, the smaller of (4.68 - fmin)/4.68 and
* (fmax - 4.92)/4.92 in %, fmin and fmax over every band (code 0 to 31) at vtune 0.5 and 1.3 V.
* Fixtures, each from its own schematic (so they follow those cells): the oscillator fixture
* (benches/fixtures/oscillator.sp: the coil, centre tap at the oscillator's supply; the bias cell
* for ib_vco and ib_buf, as in the synthesizer, so the tail current spreads as the bandgap's does;
* buf50 into 10 nF and 50 Ohm) and cmldiv_a's input network on the tank, biased from the bias cell's
* vb_div (benches/fixtures/cmldiv_a_input.sp; the divider's latches add nothing to the tank and
* would set the time step). vtune is a DC source. A 2 mA, 50 ps differential kick starts each run.
* A band run, as the oscillator bench's (benches/vco.sp): 9 ns at a 4 ps step (30 periods at
* 3.4 GHz, below the lowest band at any corner); the frequency is the average over 16 periods of
* tankp - tankn (zero crossings, interpolated by meas) after 14 periods of start-up, checked settled:
* the window's two halves agree within 0.05 % in frequency. The frequency only: no swing, device
* voltage or current is read here (the synthesizer's oscillator bench reads those).
* Printed: fmin_ghz, fmax_ghz, range_margin_pct; a band whose frequency does not rise from 0.5 to
* 1.3 V, or a run not settled, is a failed check and no figure is printed.
.include fixtures/oscillator.sp
.include fixtures/cmldiv_a_input.sp
.include ../cells/bias.sp
.include ../cells/buf50.sp

Vdd vdd 0 {vdd}
Vosc vdd_osc 0 {vdd}
Xosc vdd vdd_osc 0 vtune b0 b1 b2 b3 b4 tankp tankn vb_div pad oscillator
* cmldiv_a's input on the tank, as in the synthesizer (its latches left out)
Xdiv 0 vb_div tankp tankn cmldiv_a_input
* vtune and the bank's code: set for each run in .control
Vt vtune 0 0.9
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
* start-up kick: 2 mA for 50 ps across the tank (100 fC, about 70 mV)
Ik tankp tankn PWL(0 0 10p 2m 60p 2m 70p 0)
.options method=trap reltol=1e-4

.control
set num_threads=1
save tankp tankn
let vd = @vdd[dc]
* f05[c], f13[c]: code c at vtune 0.5 and 1.3 V, in GHz
let f05 = vector(32)*0
let f13 = vector(32)*0
let bad = 0
let c = 0
while c lt 32
  let b0 = vd*(floor(c/1) - 2*floor(c/2))
  let b1 = vd*(floor(c/2) - 2*floor(c/4))
  let b2 = vd*(floor(c/4) - 2*floor(c/8))
  let b3 = vd*(floor(c/8) - 2*floor(c/16))
  let b4 = vd*(floor(c/16) - 2*floor(c/32))
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vb3 dc = $&b3
  alter vb4 dc = $&b4
  foreach vtv 0.5 1.3
    alter vt dc = $vtv
    tran 4p 9n 0 4p
    let vdf = v(tankp) - v(tankn)
    * the measures' own lines go to meas.log: only the figures below are printed as name = number
    meas tran ta when vdf=0 rise=14 >> meas.log
    meas tran tb when vdf=0 rise=22 >> meas.log
    meas tran tc when vdf=0 rise=30 >> meas.log
    let fa = 8/(tb - ta)
    let fb = 8/(tc - tb)
    let f = 16/(tc - ta)
    if abs(fa - fb)/f gt 5e-4
      echo "osc: code $&c, vtune $vtv V: frequency not settled ($&fa then $&fb Hz)"
      let bad = bad + 1
    end
    let fg = f/1e9
    set fgs = "$&fg"
    destroy all
    if $vtv eq 0.5
      let f05[c] = $fgs
    else
      let f13[c] = $fgs
    end
  end
  let fl = f05[c]
  let fh = f13[c]
  echo "osc: code $&c: $&fl GHz at 0.5 V, $&fh GHz at 1.3 V"
  if fh le fl
    echo "osc: code $&c: the frequency does not rise with vtune"
    let bad = bad + 1
  end
  let c = c + 1
end
echo "osc: $&bad failed checks"
if bad eq 0
  * over both vtunes (the rise with vtune, checked above, puts them at 0.5 and 1.3 V)
  let fmin = vecmin(f05)
  let x = vecmin(f13)
  let fmin = fmin*(fmin le x) + x*(x lt fmin)
  let fmax = vecmax(f13)
  let x = vecmax(f05)
  let fmax = fmax*(fmax ge x) + x*(x gt fmax)
  let mlo = (4.68 - fmin)/4.68*100
  let mhi = (fmax - 4.92)/4.92*100
  let m = mlo*(mlo le mhi) + mhi*(mhi lt mlo)
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "range_margin_pct = $&m"
end
rusage all
.endc
.end
