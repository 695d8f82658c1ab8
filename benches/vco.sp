vco: the oscillator's bands with their real loads, device voltage, Kvco, vtune's capacitance, supply pushing, temperature drift
* Rows range_low, range_high, band_overlap, device_voltage, tank_swing, supply_pushing, temperature_drift.
* The oscillator fixture (vco on its coil, centre tap at the oscillator's supply; the bias cell;
* buf50 into 10 nF and 50 Ohm) with the first divider, cmldiv_a, on the tank. The oscillator, its
* coil and the buffer on their own supply source (Vosc, to read their current), the bias cell and
* the divider on the other (Vaux). vtune is a DC source (in DC, vtune = vctrl). A 2 mA, 50 ps
* differential kick starts each run.
*
* A band run: 9 ns at a 4 ps step (30 periods at 3.4 GHz, below the lowest band at any corner);
* the frequency is the average over 16 periods of tankp - tankn (zero crossings, interpolated by
* meas) after 14 periods of start-up, checked settled: the window's two halves agree within
* 0.05 % in frequency and 2 % in swing. A short run (device voltage only): 5.5 ns, 14 periods to
* settle and 6 read, settled within 0.5 % and 2 %.
* 1. Every band, code 0 to 31: band runs at vtune 0.5 and 1.3 V, short runs at 0 and vdd.
* 2. vtune 0.9 V in every band that holds a lock point (some vtune in 0.5 to 1.3 V gives 4.68 to
*    4.92 GHz, the output range: fref 146.25 to 153.75 MHz times 32). Bands without one are not
*    run at 0.9 V: their centres (for step_ratio_max) are the 0.5 / 1.3 V midpoints.
* 3. The band nearest 4.8 GHz at 0.9 V among them: 0.7 and 1.1 V (with 0.5, 0.9 and 1.3 V, the
*    fine grid for the Kvco slope).
* 4. vtune's small-signal input capacitance at the operating point, code 16, vtune 0.5, 0.9 and
*    1.3 V (AC at 1 MHz).
* 5. Supply pushing in the band of 3, vtune 0.9 V held: a 10 mV peak sine at 20 MHz on both
*    supplies; 3 ns to start, then 3 periods of the tone (153 ns at 4 ps); the tank's difference
*    is written to push.txt.
* 6. Temperature drift (row temperature_drift, the fourth review V2), at tt, slow and fast: every
*    band at -40 and at 125 C (ngspice's option temp; a check diode shows the models move and
*    finds the corner's own temperature), vtune 0.9 V; then one step aimed past the other
*    temperature's frequency at 0.9 V (the gap over the band's chord Kvco of step 1, times 1.2),
*    and 0.3 V steps on from it only where it falls short; in the band nearest 4.8 GHz also 0.1 V
*    steps from 0.9 V, for the interpolation's error; drift.csv.
* 7. At fast_hot only: Kvco in the band nearest 4.8 GHz at vdd 1.71 V (the fourth review's lesser
*    point), vtune 0.5 to 1.3 V in 0.2 V steps, printed beside the 1.89 V steps.
* Device voltage (row device_voltage, review L3, the third review T4): at vtune 0, 0.5, 1.3 V and
* vdd in every band, the settled window of each run (cutout, the run's own samples) is written
* with every node voltage as dv_cCODE_vVT.raw (VT in hundredths of a volt); the post script reads
* the device list of vco, buf50 and cmldiv_a from the cells signoff supplied and takes each
* device's Vgs, Vgd and Vds over them (and removes the windows once read).
* The measures' own lines go to meas.log, so that only the figures are printed as name = number.
* Printed here: fmin_ghz, fmax_ghz, overlap_pct (every pair of adjacent bands, as a share of the
* narrower), min_swing_mv (every band at 0.5 and 1.3 V), swing_min_mv (also at 0.9, 0.7, 1.1 V),
* pushing_band, kvco_min_mhz_v and kvco_max_mhz_v (every 0.2 V step of the fine grid, and the 0.4
* V chords of every lock band that hold a lock point), band_width_min_mhz,
* band_width_lock_min_mhz, step_ratio_max, margin_low_pct, margin_high_pct, ivdd_ma (vco and
* buf50 supply, largest over the band runs), vtune_cap_ff, out_pk_mv and out_dbm (the buffer's
* peak output on the 50 Ohm load after the 10 nF coupling, the band nearest 4.8 GHz at 0.9 V, over
* the same settled window), npts (time points of every transient); at fast_hot kvco_1v71_band,
* kvco_1v71_f0v9_ghz, kvco_1v71_min_mhz_v, kvco_1v71_max_mhz_v and kvco_1v89_min_mhz_v.
* Written: bands.csv and kvco_fine.csv. The post script (benches/vco_post.py) adds max_device_v,
* max_device_band, max_device_vtune, max_varactor_3v3_v, pushing_mhz_v (a least-squares fit of
* the period frequencies), drift_mv, drift_band, drift_from_c, drift_near_band_mv and
* drift_interp_err_mv (tt, slow and fast) and points_per_s, and writes device_v.csv.
* A run that is not settled, a measure that fails or a band that does not rise with vtune prints
* no figure.
.include fixtures/oscillator.sp

* supplies; the zero-amplitude sine is set to 10 mV at 20 MHz for the pushing run alone
Vosc vdd_osc 0 DC {vdd} SIN({vdd} 0 20e6)
Vaux vdd 0 DC {vdd} SIN({vdd} 0 20e6)
Xosc vdd vdd_osc 0 vtune b0 b1 b2 b3 b4 tankp tankn vb_div pad oscillator
* the first divider on the tank, as in the synthesizer
Xdiv vdd 0 vb_div tankp tankn divp divn cmldiv_a
* vtune and the bank's code: set for each run in .control
Vt vtune 0 0.9 ac 1
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
* the models' temperature check (step 6): a diode-connected nfet_01v8_lvt at 10 uA, apart from the
* oscillator; its Vgs at the corner's own temperature, at -40 and at 125 C shows that the
* temperature set in .control moves the models, and which of the three the corner's own is
Ichk 0 chk 10u
Xchk chk chk 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1
* start-up kick: 2 mA for 50 ps across the tank (100 fC, about 70 mV)
Ik tankp tankn PWL(0 0 10p 2m 60p 2m 70p 0)
.options method=trap reltol=1e-4

.control
set num_threads=1
set filetype=binary
* every node voltage and source current, not the devices' internal nodes
save nointernals
let vd = @vaux[dc]
* results by band: index 32*iv + code, iv = 0 to 4 for vtune 0.5, 0.7, 0.9, 1.1, 1.3 V
let fr = vector(160)*0
let sw = vector(160)*0
let po = vector(160)*0
let ivdd = 0
let npts = 0
let bad = 0
* dbad: drift runs (step 6) lost, each printed; a lost run voids the drift figure only
let dbad = 0
* The operating point's last fallback, ngspice's transient operating point, runs by default 10 us
* at 100 ns steps: on a 4.8 GHz oscillator that transient did not end (tt, -40 C, code 17 of the
* drift runs: an hour, killed, 22 Dec). Bounded here to 2 ns at 10 ps, so the deck ends; a run
* whose operating point Newton, gmin and source stepping all miss starts from that short
* transient's state, with its RC-filtered biases unsettled, so the post script voids the drift
* figure when any run needed it (run.log's "Transient op started"); no run that converges
* otherwise is changed.
optran 1 1 1 10p 2n 0
* the models' temperature check (step 6): the check diode's Vgs at the corner's own temperature,
* at -40 and at 125 C (option temp), then back to the corner's own, checked
* vchk: the check diode's Vgs at the corner's own temperature, at -40 and at 125 C
let vchk = vector(4)*0
let tcorner = 27
let drun = 0
op
let vchk[0] = v(chk)
destroy all
option temp=-40
op
let vchk[1] = v(chk)
destroy all
option temp=125
op
let vchk[2] = v(chk)
destroy all
if abs(vchk[0] - vchk[1]) lt 1e-6
  let tcorner = -40
end
if abs(vchk[0] - vchk[2]) lt 1e-6
  let tcorner = 125
end
let chk0 = vchk[0]*1e3
let chkc = vchk[1]*1e3
let chkh = vchk[2]*1e3
echo "vco: temperature check, the check diode's Vgs: $&chk0 mV at the corner's own temperature, $&chkc mV at -40 C, $&chkh mV at 125 C; the corner's own taken as $&tcorner C"
if abs(vchk[1] - vchk[2]) lt 0.05
  echo "vco: the models' temperature does not move (the check diode's Vgs at -40 and 125 C)"
  let bad = bad + 1
end
* back to the corner's own temperature, checked
set ctmp = "$&tcorner"
option temp=$ctmp
op
let vchk[3] = v(chk)
destroy all
if abs(vchk[3] - vchk[0]) gt 1e-9
  echo "vco: the corner's own temperature was not restored (taken as $&tcorner C)"
  let bad = bad + 1
end
* the job list: band code, vtune, 1 for a short run; jobs of steps 2 and 3 are added when known
let jc = vector(200)*0
let jv = vector(200)*0
let js = vector(200)*0
let nj = 0
let c = 0
while c lt 32
  let jc[nj] = c
  let jv[nj] = 0.5
  let jc[nj+1] = c
  let jv[nj+1] = 1.3
  let jc[nj+2] = c
  let jv[nj+2] = 0
  let js[nj+2] = 1
  let jc[nj+3] = c
  let jv[nj+3] = vd
  let js[nj+3] = 1
  let nj = nj + 4
  let c = c + 1
end
let step = 1
let lock = vector(32)*0
let nlock = 0
let near = -1
let j = 0
while j lt nj
  let c = jc[j]
  let vtv = jv[j]
  let short = js[j]
  let iv = floor((vtv - 0.5)/0.2 + 0.5)
  let b0 = vd*(floor(c/1) - 2*floor(c/2))
  let b1 = vd*(floor(c/2) - 2*floor(c/4))
  let b2 = vd*(floor(c/4) - 2*floor(c/8))
  let b3 = vd*(floor(c/8) - 2*floor(c/16))
  let b4 = vd*(floor(c/16) - 2*floor(c/32))
  alter vt dc = $&vtv
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vb3 dc = $&b3
  alter vb4 dc = $&b4
  if short
    tran 4p 5.5n 0 4p
    let n1 = 14
    let n2 = 17
    let n3 = 20
    let ftol = 5e-3
  else
    tran 4p 9n 0 4p
    let n1 = 14
    let n2 = 22
    let n3 = 30
    let ftol = 5e-4
  end
  let npts = npts + length(time)
  let vdf = v(tankp) - v(tankn)
  * the measures' own lines go to meas.log: only the figures below are printed as name = number
  meas tran ta when vdf=0 rise=$&n1 >> meas.log
  meas tran tb when vdf=0 rise=$&n2 >> meas.log
  meas tran tc when vdf=0 rise=$&n3 >> meas.log
  meas tran hi1 max vdf from=$&ta to=$&tb >> meas.log
  meas tran lo1 min vdf from=$&ta to=$&tb >> meas.log
  meas tran hi2 max vdf from=$&tb to=$&tc >> meas.log
  meas tran lo2 min vdf from=$&tb to=$&tc >> meas.log
  meas tran iosc avg i(vosc) from=$&ta to=$&tc >> meas.log
  meas tran phi max v(pad) from=$&ta to=$&tc >> meas.log
  meas tran plo min v(pad) from=$&ta to=$&tc >> meas.log
  let fa = (n2 - n1)/(tb - ta)
  let fb = (n3 - n2)/(tc - tb)
  let f = (n3 - n1)/(tc - ta)
  let sa = (hi1 - lo1)/2
  let sb = (hi2 - lo2)/2
  let smin = sa*(sa le sb) + sb*(sb lt sa)
  let smax = sa + sb - smin
  if abs(fa - fb)/f gt ftol
    echo "vco: code $&c, vtune $&vtv V: frequency not settled ($&fa then $&fb Hz)"
    let bad = bad + 1
  end
  if abs(sa - sb)/smax gt 0.02
    echo "vco: code $&c, vtune $&vtv V: swing not settled ($&sa then $&sb V)"
    let bad = bad + 1
  end
  if short eq 0
    let fr[32*iv + c] = f/1e9
    let sw[32*iv + c] = smin
    let po[32*iv + c] = (phi - plo)/2
    if (0 - iosc) gt ivdd
      let ivdd = 0 - iosc
    end
  end
  * device voltage: the settled window at vtune 0, 0.5, 1.3 V and vdd, every node voltage
  if short or (iv eq 0) or (iv eq 4)
    let vtag = floor(vtv*100 + 0.5)
    set ctag = "$&c"
    set vtg = "$&vtag"
    let cut-tstart = ta
    let cut-tstop = tc
    cutout
    write dv_c{$ctag}_v{$vtg}.raw
  end
  destroy all
  let j = j + 1
  if j eq nj
    if step eq 1
      * the bands that hold a lock point; each gets a run at 0.9 V
      let c = 0
      while c lt 32
        let fl = fr[c]
        let fh = fr[128 + c]
        if fh lt fl
          let fl = fr[128 + c]
          let fh = fr[c]
        end
        if (fl le 4.92) and (fh ge 4.68)
          let lock[c] = 1
          let nlock = nlock + 1
          let jc[nj] = c
          let jv[nj] = 0.9
          let nj = nj + 1
        end
        let c = c + 1
      end
      let step = 2
    else
      if step eq 2
        * the lock band nearest 4.8 GHz at 0.9 V: the fine grid there
        let best = 1e9
        let c = 0
        while c lt 32
          if lock[c] and (abs(fr[64 + c] - 4.8) lt best)
            let best = abs(fr[64 + c] - 4.8)
            let near = c
          end
          let c = c + 1
        end
        if near ge 0
          let jc[nj] = near
          let jv[nj] = 0.7
          let jc[nj+1] = near
          let jv[nj+1] = 1.1
          let nj = nj + 2
        end
        let step = 3
      end
    end
  end
end

if nlock eq 0
  echo "vco: no band reaches 4.68 to 4.92 GHz"
  let bad = bad + 1
end

* 4. vtune's input capacitance, code 16
let cin = 0
if nlock gt 0
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  alter vb3 dc = 0
  alter vb4 dc = $&vd
  foreach vtv 0.5 0.9 1.3
    alter vt dc = $vtv
    ac lin 1 1e6 1e6
    let cv = -imag(i(vt))/(2*pi*1e6)*1e15
    echo "vco: vtune input capacitance at $vtv V: $&cv fF"
    if cv gt cin
      let cin = cv
    end
    destroy all
  end
end

* 5. supply pushing in the band nearest 4.8 GHz, vtune 0.9 V
if nlock gt 0
  let c = near
  let b0 = vd*(floor(c/1) - 2*floor(c/2))
  let b1 = vd*(floor(c/2) - 2*floor(c/4))
  let b2 = vd*(floor(c/4) - 2*floor(c/8))
  let b3 = vd*(floor(c/8) - 2*floor(c/16))
  let b4 = vd*(floor(c/16) - 2*floor(c/32))
  alter vt dc = 0.9
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vb3 dc = $&b3
  alter vb4 dc = $&b4
  set vdv = "$&vd"
  alter @vosc[sin] = [ $vdv 0.01 20e6 ]
  alter @vaux[sin] = [ $vdv 0.01 20e6 ]
  save v(tankp) v(tankn)
  tran 4p 153n 0 4p
  let npts = npts + length(time)
  let vdf = v(tankp) - v(tankn)
  wrdata push.txt vdf
  destroy all
end

* 6. temperature drift (row temperature_drift, the fourth review V2), at tt, slow and fast only:
* the corner's own temperature is found from the check diode (the one of -40 and 125 C whose Vgs
* it matches, else 27 C), its process from vdd (1.8 V tt, 1.71 V ss, 1.89 V ff), so the row's
* three corners run it and fast_hot and slow_cold (the same process and supply as fast and slow:
* the same figure) do not. Every band at -40 and at 125 C (option temp, checked above): vtune
* 0.9 V at both. Then, at each temperature, one step aimed past the other temperature's frequency
* at 0.9 V: the frequency gap over the band's own chord Kvco (step 1's runs at 0.5 and 1.3 V, at
* the corner's own temperature), times 1.2, at least 0.05 V, to the nearest 10 mV. On the
* drawing's extraction the step needed is 0.89 to 1.17 times the chord's (every band, both
* directions, at tt, slow and fast: the CI start of b41eb41, 23 Dec; the curve flattens above
* 0.9 V and steepens below), so the margin overshoots and the aimed run brackets the target with
* the 0.9 V run at once, the target near the bracket's far end where the drift is largest; where
* it falls short, steps of 0.3 V on from it until a run reaches it (at most 0 V or vdd). In the
* band nearest 4.8 GHz also 0.1 V steps from 0.9 V until one reaches it: the aimed bracket's
* figure against the 0.1 V grid's is the interpolation's error. Each run is a band run (9 ns, the
* same settling checks) from the circuit's reset state; written to drift.csv with its sweep
* (start: the 0.9 V run, aim: the aimed step and any 0.3 V steps after it, fine: the 0.1 V
* steps); the post script interpolates.
if abs(vd - 1.8) lt 0.01
  let drun = 1
end
if (abs(vd - 1.71) lt 0.01) and (tcorner eq 125)
  let drun = 1
end
if (abs(vd - 1.89) lt 0.01) and (tcorner eq -40)
  let drun = 1
end
* Where the bands leave a gap (an adjacent pair that does not overlap at vtune 0.5 to 1.3 V: a
* bank bit that does not switch), no band holds a lock across it, the row band_overlap fails, and
* the drift sweep (some 140 runs a corner) is not run: drift_mv is not printed, so the row
* temperature_drift has no figure there either.
let gapov = 1e9
let c = 0
while c lt 31
  let a0 = fr[c]
  let a1 = fr[128 + c]
  let b0 = fr[c + 1]
  let b1 = fr[129 + c]
  let alo = a0*(a0 le a1) + a1*(a1 lt a0)
  let awd = abs(a1 - a0)
  let bhi = b0*(b0 ge b1) + b1*(b1 gt b0)
  let bwd = abs(b1 - b0)
  let nar = awd*(awd le bwd) + bwd*(bwd lt awd)
  let ov = (bhi - alo)/nar*100
  let gapov = gapov + (ov - gapov)*(ov lt gapov)
  let c = c + 1
end
if (drun eq 1) and (gapov lt 0)
  echo "vco: the bands leave a gap (worst overlap $&gapov %): no drift sweep"
  let drun = 0
end
if (drun eq 1) and (nlock gt 0)
  echo "temp_c,code,vtune_v,f_ghz,sweep" > drift.csv
  * the supplies' tone of step 5 off again
  set vdv = "$&vd"
  alter @vosc[sin] = [ $vdv 0 20e6 ]
  alter @vaux[sin] = [ $vdv 0 20e6 ]
  * f9: each band's frequency at 0.9 V and va: its aimed step's vtune, index k = 32*ti + code
  * (ti 0: -40 C, 1: 125 C). Sweeps: 32*ti + code the aimed sweep of that band and temperature,
  * 64 + ti the 0.1 V sweep of the band nearest 4.8 GHz; dn: the sweep has ended
  let f9 = vector(64)*0
  let va = vector(64)*0
  let dn = vector(66)*0
  let nrun = 0
  let nmore = 0
  let nopen = 66
  let ext = 0
  while (ext lt 19) and (nopen gt 0)
    let ti = 0
    while ti lt 2
      let tv = -40 + 165*ti
      set tvs = "$&tv"
      * s 0 to 31: the aimed sweep of band s; s 32: the 0.1 V sweep of the band nearest 4.8 GHz
      let s = 0
      while s lt 33
        let c = s
        let fine = 0
        let ks = 32*ti + s
        if s eq 32
          let c = near
          let fine = 1
          let ks = 64 + ti
        end
        let k = 32*ti + c
        let ko = 32*(1 - ti) + c
        let dir = 1 - 2*(f9[ko] lt f9[k])
        let vtv = 0.9
        set swtag = start
        if ext gt 0
          if fine
            set swtag = fine
            let vtv = 0.9 + dir*0.1*ext
          else
            set swtag = aim
            if ext eq 1
              * the aimed step: the gap over the band's chord Kvco (step 1), times the margin
              let kv = (fr[128 + c] - fr[c])/0.8
              let dv = 0.3
              if kv gt 0
                let dv = 1.2*abs(f9[ko] - f9[k])/kv
              end
              if dv lt 0.05
                let dv = 0.05
              end
              let va[k] = 0.9 + dir*floor(dv*100 + 0.5)/100
            end
            let vtv = va[k] + dir*0.3*(ext - 1)
          end
        end
        if vtv lt 0
          let vtv = 0
        end
        if vtv gt vd
          let vtv = vd
        end
        * the 0.9 V run is shared: the 0.1 V sweep starts at its first step
        if (dn[ks] eq 0) and ((ext gt 0) or (fine eq 0))
          * each drift run from the circuit's fresh state (reset): started from the previous run's
          * end, the operating point at the other temperature failed (Newton, gmin and source
          * stepping; tt, -40 C, code 16) and the transient operating point did not end; from the
          * fresh state it converges, as the check's at the start of the deck. reset undoes the
          * temperature and every alter: all are set again here
          reset
          option temp=$tvs
          alter @vosc[sin] = [ $vdv 0 20e6 ]
          alter @vaux[sin] = [ $vdv 0 20e6 ]
          let b0 = vd*(floor(c/1) - 2*floor(c/2))
          let b1 = vd*(floor(c/2) - 2*floor(c/4))
          let b2 = vd*(floor(c/4) - 2*floor(c/8))
          let b3 = vd*(floor(c/8) - 2*floor(c/16))
          let b4 = vd*(floor(c/16) - 2*floor(c/32))
          alter vt dc = $&vtv
          alter vb0 dc = $&b0
          alter vb1 dc = $&b1
          alter vb2 dc = $&b2
          alter vb3 dc = $&b3
          alter vb4 dc = $&b4
          * sentinels: a measure that fails keeps its old value, and these read as not settled
          let ta = 0
          let tb = 1
          let tc2 = 3
          save v(tankp) v(tankn)
          tran 4p 9n 0 4p
          let npts = npts + length(time)
          let nrun = nrun + 1
          if (ext gt 1) and (fine eq 0)
            let nmore = nmore + 1
          end
          let vdf = v(tankp) - v(tankn)
          meas tran ta when vdf=0 rise=14 >> meas.log
          meas tran tb when vdf=0 rise=22 >> meas.log
          meas tran tc2 when vdf=0 rise=30 >> meas.log
          meas tran hi1 max vdf from=$&ta to=$&tb >> meas.log
          meas tran lo1 min vdf from=$&ta to=$&tb >> meas.log
          meas tran hi2 max vdf from=$&tb to=$&tc2 >> meas.log
          meas tran lo2 min vdf from=$&tb to=$&tc2 >> meas.log
          let fa = 8/(tb - ta)
          let fb = 8/(tc2 - tb)
          let f = 16/(tc2 - ta)
          let sa = (hi1 - lo1)/2
          let sb = (hi2 - lo2)/2
          let smax = sa*(sa ge sb) + sb*(sb gt sa)
          * a drift run not settled is lost (dbad), not written, and ends its sweep (at 0.9 V, both
          * of its band's sweeps at that temperature): the drift figure is then not printed
          * (benches/vco_post.py), every other figure is
          let dok = 1
          if abs(fa - fb)/f gt 5e-4
            echo "vco: drift, code $&c, $&tv C, vtune $&vtv V: frequency not settled ($&fa then $&fb Hz)"
            let dbad = dbad + 1
            let dok = 0
          end
          if abs(sa - sb)/smax gt 0.02
            echo "vco: drift, code $&c, $&tv C, vtune $&vtv V: swing not settled ($&sa then $&sb V)"
            let dbad = dbad + 1
            let dok = 0
          end
          let fg = f/1e9
          if dok eq 0
            let dn[ks] = 1
            if (ext eq 0) and (c eq near)
              let dn[64 + ti] = 1
            end
          else
            echo "$&tv,$&c,$&vtv,$&fg,$swtag" >> drift.csv
            if ext eq 0
              let f9[k] = fg
            else
              * reached the other temperature's frequency at 0.9 V, or the rail
              if (dir*(fg - f9[ko]) ge 0) or (vtv le 0) or (vtv ge vd)
                let dn[ks] = 1
              end
            end
          end
          destroy all
        end
        let s = s + 1
      end
      let ti = ti + 1
    end
    let nopen = 0
    let k = 0
    while k lt 66
      if dn[k] eq 0
        let nopen = nopen + 1
      end
      let k = k + 1
    end
    let ext = ext + 1
  end
  echo "vco: drift: $&nrun runs, $&nmore of them 0.3 V steps after an aimed step that fell short"
  if nopen gt 0
    echo "vco: drift: $&nopen band and temperature sweeps did not reach the other temperature's frequency"
    let bad = bad + 1
  end
  option temp=$ctmp
end

* 7. Kvco at vdd 1.71 V at fast_hot (the fourth review's lesser point; printed, not a row): the
* band nearest 4.8 GHz at 0.9 V (at 1.89 V), vtune 0.5 to 1.3 V in 0.2 V steps, both supplies at
* 1.71 V; printed beside the same band's 1.89 V steps (the fine grid above)
let klo = 0
if (abs(vd - 1.89) lt 0.01) and (tcorner eq 125) and (near ge 0)
  let klo = 1
  let fl = vector(5)*0
  let vl = 1.71
  let c = near
  let b0 = vl*(floor(c/1) - 2*floor(c/2))
  let b1 = vl*(floor(c/2) - 2*floor(c/4))
  let b2 = vl*(floor(c/4) - 2*floor(c/8))
  let b3 = vl*(floor(c/8) - 2*floor(c/16))
  let b4 = vl*(floor(c/16) - 2*floor(c/32))
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vb3 dc = $&b3
  alter vb4 dc = $&b4
  alter vosc dc = 1.71
  alter vaux dc = 1.71
  alter @vosc[sin] = [ 1.71 0 20e6 ]
  alter @vaux[sin] = [ 1.71 0 20e6 ]
  let iv = 0
  while iv lt 5
    let vtv = 0.5 + 0.2*iv
    alter vt dc = $&vtv
    save v(tankp) v(tankn)
    tran 4p 9n 0 4p
    let npts = npts + length(time)
    let vdf = v(tankp) - v(tankn)
    meas tran ta when vdf=0 rise=14 >> meas.log
    meas tran tb when vdf=0 rise=22 >> meas.log
    meas tran tc2 when vdf=0 rise=30 >> meas.log
    let fa = 8/(tb - ta)
    let fb = 8/(tc2 - tb)
    let f = 16/(tc2 - ta)
    if abs(fa - fb)/f gt 5e-4
      echo "vco: 1.71 V, vtune $&vtv V: frequency not settled ($&fa then $&fb Hz)"
      let bad = bad + 1
    end
    let fl[iv] = f/1e9
    destroy all
    let iv = iv + 1
  end
  let kl = vector(4)
  let kh = vector(4)
  let iv = 0
  while iv lt 4
    let kl[iv] = (fl[iv+1] - fl[iv])/0.2*1e3
    let kh[iv] = (fr[32*(iv+1) + near] - fr[32*iv + near])/0.2*1e3
    let iv = iv + 1
  end
  echo "vco: band $&near, Kvco on 0.2 V steps over vtune 0.5 to 1.3 V at 1.71 V: $&kl MHz/V; at 1.89 V: $&kh MHz/V"
  let kvl_min = vecmin(kl)
  let kvl_max = vecmax(kl)
  let kvh_min = vecmin(kh)
  let f9l = fl[2]
end

* ---- figures ----
* the band edges, widths, overlaps and steps (code 0 is the highest band)
let f05 = fr[0,31]
let f09 = fr[64,95]
let f13 = fr[128,159]
let flo = f05*(f05 le f13) + f13*(f13 lt f05)
let fhi = f05 + f13 - flo
let width = fhi - flo
let fmin = vecmin(flo)
let fmax = vecmax(fhi)
let ovl = 1e9
let stepr = 0
let wlock = 1e9
let kvmin = 1e9
let kvmax = -1e9
let c = 0
while c lt 32
  if (f09[c] gt 0) and ((f09[c] le f05[c]) or (f09[c] ge f13[c]))
    echo "vco: band $&c: frequency does not rise with vtune"
    let bad = bad + 1
  end
  if f13[c] le f05[c]
    echo "vco: band $&c: frequency does not rise with vtune"
    let bad = bad + 1
  end
  if c lt 31
    let narrow = width[c]
    if width[c+1] lt narrow
      let narrow = width[c+1]
    end
    let ov = (fhi[c+1] - flo[c])/narrow*100
    if ov lt ovl
      let ovl = ov
    end
    let sr = abs(f05[c] + f13[c] - f05[c+1] - f13[c+1])/2/narrow
    if sr gt stepr
      let stepr = sr
    end
  end
  if lock[c]
    if width[c] lt wlock
      let wlock = width[c]
    end
    * the 0.4 V chords that hold a lock point
    let ina = (f05[c] ge 4.68) and (f05[c] le 4.92)
    let inb = (f09[c] ge 4.68) and (f09[c] le 4.92)
    let inc = (f13[c] ge 4.68) and (f13[c] le 4.92)
    if ina or inb
      let kv = (f09[c] - f05[c])/0.4*1e3
      if kv lt kvmin
        let kvmin = kv
      end
      if kv gt kvmax
        let kvmax = kv
      end
    end
    if inb or inc
      let kv = (f13[c] - f09[c])/0.4*1e3
      if kv lt kvmin
        let kvmin = kv
      end
      if kv gt kvmax
        let kvmax = kv
      end
    end
  end
  let c = c + 1
end
* the fine grid's 0.2 V steps in the band nearest 4.8 GHz, written to kvco_fine.csv
echo "code,vtune_v,f_ghz" > kvco_fine.csv
let iv = 0
while (iv lt 5) and (near ge 0)
  let vtv = 0.5 + 0.2*iv
  let fv = fr[32*iv + near]
  echo "$&near,$&vtv,$&fv" >> kvco_fine.csv
  if iv gt 0
    let kv = (fr[32*iv + near] - fr[32*(iv - 1) + near])/0.2*1e3
    if kv lt kvmin
      let kvmin = kv
    end
    if kv gt kvmax
      let kvmax = kv
    end
  end
  let iv = iv + 1
end
* swing: every band run at 0.5 and 1.3 V (the row), and every band run (0.9, 0.7, 1.1 V too)
let s05 = sw[0,31]
let s13 = sw[128,159]
let swrow = vecmin(s05)
if vecmin(s13) lt swrow
  let swrow = vecmin(s13)
end
let swall = swrow
let k = 32
while k lt 128
  if (sw[k] gt 0) and (sw[k] lt swall)
    let swall = sw[k]
  end
  let k = k + 1
end
* bands.csv: every band's frequency at 0.5, 0.9 (lock bands) and 1.3 V, its smallest swing
echo "code,f_0v5_ghz,f_0v9_ghz,f_1v3_ghz,swing_min_mv" > bands.csv
let s09 = sw[64,95]
let c = 0
while c lt 32
  let s = s05[c]
  if s13[c] lt s
    let s = s13[c]
  end
  if (s09[c] gt 0) and (s09[c] lt s)
    let s = s09[c]
  end
  let smv = floor(s*1e3 + 0.5)
  let fa = f05[c]
  let fb = f13[c]
  if f09[c] gt 0
    let fm = f09[c]
    echo "$&c,$&fa,$&fm,$&fb,$&smv" >> bands.csv
  else
    echo "$&c,$&fa,,$&fb,$&smv" >> bands.csv
  end
  let c = c + 1
end

echo "vco: $&nlock bands hold a lock point; the band nearest 4.8 GHz at 0.9 V is $&near"
echo "vco: $&bad failed checks"
echo "vco: $&dbad drift runs lost"
if bad eq 0
  let mlo = (4.68 - fmin)/4.68*100
  let mhi = (fmax - 4.92)/4.92*100
  let wmin = vecmin(width)*1e3
  let wlock = wlock*1e3
  let smv = swrow*1e3
  let sall = swall*1e3
  let ima = ivdd*1e3
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_pct = $&ovl"
  echo "min_swing_mv = $&smv"
  echo "pushing_band = $&near"
  echo "kvco_min_mhz_v = $&kvmin"
  echo "kvco_max_mhz_v = $&kvmax"
  echo "swing_min_mv = $&sall"
  echo "band_width_min_mhz = $&wmin"
  echo "band_width_lock_min_mhz = $&wlock"
  echo "step_ratio_max = $&stepr"
  echo "margin_low_pct = $&mlo"
  echo "margin_high_pct = $&mhi"
  echo "ivdd_ma = $&ima"
  echo "vtune_cap_ff = $&cin"
  let opk = po[64 + near]*1e3
  let odbm = 10*log10((opk*1e-3)^2/(2*50)/1e-3)
  echo "out_pk_mv = $&opk"
  echo "out_dbm = $&odbm"
  if klo eq 1
    echo "kvco_1v71_band = $&near"
    echo "kvco_1v71_f0v9_ghz = $&f9l"
    echo "kvco_1v71_min_mhz_v = $&kvl_min"
    echo "kvco_1v71_max_mhz_v = $&kvl_max"
    echo "kvco_1v89_min_mhz_v = $&kvh_min"
  end
  echo "npts = $&npts"
end
rusage all
.endc
.end
