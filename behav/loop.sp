* Powlo behavioural loop at typical: ideal PFD and pump, passive filter at the design values,
* a phase-integrating oscillator with an ideal /32, an ideal hold switch.
*
* Design point (the design notes, "Interfaces between blocks"): fref 150 MHz, N = 32,
* Kvco 120 MHz/V, Icp 400 uA, R1 11.7k, C1 24p, C2 1p, R3 (C3 + varactors) = 2.8 ns.
* The oscillator sits 14 MHz (half a band step) above 4.8 GHz at vtune = vmid = 0.9 V, so the
* loop has to pull vtune down by 14/120 = 0.117 V after hold is released.
* Polarities: up = 1 while ref leads fb and sources current into vctrl; f rises with vtune.
*
* Run: ngspice -b behav/loop.sp   (from the project root; about half a minute on one thread)
* Prints: locked, final_ppm, phase_error_ps, lock_time_us, vtune_final_v.

.param vdd = 1.8
.param fref = 150e6
.param ndiv = 32
.param kvco = 120e6
.param f0 = 4.814e9
.param icp = 400e-6
.param trel = 100e-9

.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6

* ---- supplies and stimulus ----
Vdd vdd 0 {vdd}
* reference: rail-to-rail CMOS, 100 ps edges, first edge at 1 ns
Vref ref 0 pulse(0 {vdd} 1n 100p 100p {1/fref/2-100p} {1/fref})
* hold: 1 (pump off, vctrl at vmid) until trel, then released
Vhold hold 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
Vmid vmid 0 0.9

* ---- phase-frequency detector: two reset flip-flops, reset through a 150 ps delay ----
* (XSPICE digital; every delay is set, none left at the 1 ns default)
aref [ref hold] [dref dhold] adc
afb  [fb] [dfb] adc
apu  dhi pullup
aup  dhi dref NULL drst dup dupb dff
adn  dhi dfb  NULL drst ddn ddnb dff
aand [dup ddn] dboth and150
aor  [dboth dhold] drst or
aout [dup ddn] [up dn] dac
.model adc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model pullup d_pullup(load=0)
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
* the reset delay against dead zone: >= 150 ps (the architecture, "Blocks and ports", pfd)
.model and150 d_and(rise_delay=150p fall_delay=10p)
.model or d_or(rise_delay=10p fall_delay=10p)

* ---- charge pump: Icp out of vdd into vctrl while up, from vctrl to vss while dn ----
Bcp 0 vctrl I = {icp}*(v(up) - v(dn))/{vdd}

* ---- hold switch: ideal transmission gate, Ron 1 kOhm (design limit 2 kOhm) ----
Shold vmid vctrl hold 0 swhold
.model swhold sw(vt={vdd/2} vh=0.1 ron=1k roff=1e12)

* ---- loop filter at the design values (ideal R and C) ----
C2 vctrl 0 1p
R1 vctrl nz 11.7k
C1 nz 0 24p
* R3 C3 = 9.33k x 0.3p = 2.8 ns: pole at 20 fc; C3 is the varactors' load on vtune, as in the
* oscillator (cells/lpf.sp has no capacitor of its own on vtune)
R3 vctrl vtune 9.33k
C3 vtune 0 0.3p

* ---- oscillator and ideal /32: a unit phasor turning at 2 pi f(vtune) / 32 ----
* dx/dt = -w y, dy/dt = w x, with a slow radial term that holds the amplitude at 1 without
* touching the phase. fb = 1 while the divided phase lies in its first half-turn (y > 0).
Bf fvco 0 V = {f0} + {kvco}*(v(vtune) - 0.9)
Cx px 0 1p
Cy py 0 1p
Bx 0 px I = 1p*(-2*pi*v(fvco)/{ndiv}*v(py) + 1e7*(1 - v(px)*v(px) - v(py)*v(py))*v(px))
By 0 py I = 1p*( 2*pi*v(fvco)/{ndiv}*v(px) + 1e7*(1 - v(px)*v(px) - v(py)*v(py))*v(py))
.ic v(px)=1 v(py)=0 v(vctrl)=0.9 v(vtune)=0.9 v(nz)=0.9
Bfb fb 0 V = {vdd/2}*(1 + tanh(v(py)/0.01))

.control
set num_threads=1
* 3 us: release at 0.1 us, lock in about 1 us, 1 us to show it stays
tran 5p 3u 0 5p uic
rusage all
let tref = 1/150e6
* the last edges of ref and fb, and the phase error between them, folded into +-tref/2
meas tran tfl when v(fb)=0.9 rise=last
meas tran trl when v(ref)=0.9 rise=last
let pe = tfl - trl
if pe > tref/2
  let pe = pe - tref
end
if pe < -tref/2
  let pe = pe + tref
end
* fb frequency over the last 60 reference cycles (400 ns)
let tdw = tfl - 60.5*tref
meas tran tfp when v(fb)=0.9 rise=1 td=$&tdw
let ffb = 60/(tfl - tfp)
let ppm = (ffb/150e6 - 1)*1e6
* lock time: from hold release until vtune stays within 2 mV (50 ppm) of its final value
meas tran vfin avg v(vtune) from=2.8u to=3u
let vhi = vfin + 2m
let vlo = vfin - 2m
meas tran thi when v(vtune)=$&vhi cross=last
meas tran tlo when v(vtune)=$&vlo cross=last
let tl = thi
if tlo > thi
  let tl = tlo
end
let lock_time_us = (tl - 100n)*1e6
let locked = 0
if abs(ppm) < 500
  if abs(pe) < 200p
    let locked = 1
  end
end
let final_ppm = ppm
let phase_error_ps = pe*1e12
let vtune_final_v = vfin
print locked final_ppm phase_error_ps lock_time_us vtune_final_v
.endc
.end
