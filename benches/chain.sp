chain: the oscillator at three settings driving the divider chain, fb counted against the tank
* Row divider_chain (chain.miscounts). The oscillator fixture (vco on the coil, centre tap at its
* supply, fed by the bias cell, buf50 into 10 nF and 50 Ohm) drives the divider-chain fixture
* (cmldiv_a -> cmldiv_b -> cml2cmos -> tspcdiv x3 -> fb, fb loaded by the fb/2 tspcdiv and 5 fF).
* Three settings, the ends and the middle of the oscillator's range: code 0 at vtune = vdd, code 31
* at vtune = 0, code 16 at vtune = 0.9 V (vmid). One transient each, started by a 2 mA, 50 ps kick
* across the tank; 50 time steps a period at the top of the range (6.3 GHz): step 3.1746 ps; stop
* 69.865 ns = the oscillator's start-up (5 ns, about 20 periods) plus 7.5 fb periods at 3.7 GHz,
* below the lowest band at any corner (2 fb edges left to start-up, 4 counted, 1.5 to spare).
* Each run is put on a uniform grid of the same step and written as osc_SETTING.txt (tankp, tankn,
* fb); the post script (benches/chain_count.py) counts it: after 2 rising fb edges, the window runs
* from one rising fb edge (at vdd/2) to the 4th next; tank cycles (rising zero crossings of
* tankp - tankn, interpolated at both ends of the window) and fb cycles are counted over it. A
* setting is a miscount unless tank cycles / fb cycles is 32 within 0.1 % and every single fb
* period holds 32 tank periods within 1 % (a lost cycle is 3 %). 4 fb periods, an even number, so
* the fb/2 divider's alternating load on fb (+-0.03 tank periods) cancels.
* Printed: npts (accepted time points, all three runs); the post script adds miscounts and
* points_per_s (npts over the process's elapsed time, from 'rusage all').
.include fixtures/oscillator.sp
.include fixtures/divider_chain.sp

Vaux vdd 0 {vdd}
Vosc vdd_osc 0 {vdd}
Xosc vdd vdd_osc 0 vtune b0 b1 b2 b3 b4 tankp tankn vb_div pad oscillator
* vtune and the bank's code: set for each setting in .control
Vt vtune 0 0.9
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
* oscillator start-up kick: 2 mA for 50 ps across the tank
Ik tankp tankn PWL(0 0 10p 2m 60p 2m 70p 0)

* the chain, each stage on its own supply source
Vda vdd_a 0 {vdd}
Vdb vdd_b 0 {vdd}
Vdc vdd_c 0 {vdd}
Vdt vdd_t 0 {vdd}
Vdx vdd_x 0 {vdd}
Xchain vdd_a vdd_b vdd_c vdd_t vdd_x 0 vb_div tankp tankn fb divider_chain

.options method=trap reltol=1e-3
* the operating point of tank, latches and TSPC loops needs finer source stepping at some
* settings (code 31 and 16 at fast); optran bounds ngspice's last resort, a transient to the
* operating point, to 1 ns (by default 10 us, endless with the tank)
.options srcsteps=50

.control
set num_threads=1
optran 1 1 1 10p 1n 0
let vd = @vaux[dc]
* the three settings: vtune and the bank's code
let vts = vector(3)
let vts[0] = vd
let vts[1] = 0
let vts[2] = 0.9
let codes = vector(3)
let codes[1] = 31
let codes[2] = 16
let npts = 0
let k = 0
foreach name code0_vdd code31_0v code16_vmid
  let vt = vts[k]
  let c = codes[k]
  let b0 = vd*(floor(c/1) - 2*floor(c/2))
  let b1 = vd*(floor(c/2) - 2*floor(c/4))
  let b2 = vd*(floor(c/4) - 2*floor(c/8))
  let b3 = vd*(floor(c/8) - 2*floor(c/16))
  let b4 = vd*(floor(c/16) - 2*floor(c/32))
  alter vt dc = $&vt
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vb3 dc = $&b3
  alter vb4 dc = $&b4
  tran 3.1746e-12 6.9865e-08 0 3.1746e-12
  let n = length(time)
  set nv = "$&n"
  linearize
  wrdata osc_{$name}.txt v(tankp) v(tankn) v(fb)
  destroy all
  let npts = npts + $nv
  let k = k + 1
end
echo "npts = $&npts"
rusage all
.endc
.end
