chain_sine: the divider chain driven by an ideal differential sine from 3.8 to 6.2 GHz
* The design review's R2 divider bench. An ideal differential sine at common mode vdd, 200 mV peak
* a side, from 3.8 to 6.2 GHz in 0.2 GHz steps, drives the divider-chain fixture (cmldiv_a ->
* cmldiv_b -> cml2cmos -> tspcdiv x3 -> fb, fb loaded by the fb/2 tspcdiv and 5 fF), each stage on
* its own supply source. vb_div is held by an ideal source at the bias cell's operating point at
* this corner: a first operating point of the bias cell (with the pump's and comparators' diode
* loads) on its own supply, its vb_div on its own node; the ideal source is then set to it. The
* bias cell stays in the circuit through the sweep (it cannot be taken out of one deck: a .if on a
* parameter makes ngspice evaluate the kit's parameters in file order, which fails), at about half
* again the chain's own cost a point.
* Each point: 50 time steps a period, stop at 7.5 fb periods (2 fb edges left to start-up, 4
* counted, 1.5 to spare); the run is put on a uniform grid of the same step and written as
* sine_F.txt (tankp, tankn, fb), counted by the post script (benches/chain_count.py) as the chain
* bench counts the oscillator: tank cycles / fb cycles 32 within 0.1 % and each fb period 32 tank
* periods within 1 %.
* Printed: vb_div_v (the bias cell's vb_div), the supply currents at 4.8 GHz, mean over the second
* half of the run on the uniform grid (idd_div_ma, the sum, and idd_cmldiv_a_ma, idd_cmldiv_b_ma,
* idd_cml2cmos_ma, idd_tspc3_ma for the three chain tspcdiv), npts (accepted time points). The post
* script adds sine_fmin_ghz and sine_fmax_ghz (the contiguous range around 4.8 GHz that divides by
* 32; not printed when 4.8 GHz itself fails), sine_fails (points from 4.0 to 6.0 GHz that fail)
* and points_per_s.
.include fixtures/divider_chain.sp

.param vb_op=0.8
* the bias cell for its operating point; its vb_div on its own node, vb_bias
Vaux vdd 0 {vdd}
Xbias vdd 0 0 ib_vco ib_cp ib_buf ib_cmp vb_bias vmid vth_lo vth_hi bias
XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XLcm ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1

Vvb vb_div 0 {vb_op}
* the ideal differential sine; its frequency is set in .control
Vsp tankp 0 SIN({vdd} 0.2 4.8e9 0 0 0)
Vsn tankn 0 SIN({vdd} 0.2 4.8e9 0 0 180)
Vda vdd_a 0 {vdd}
Vdb vdd_b 0 {vdd}
Vdc vdd_c 0 {vdd}
Vdt vdd_t 0 {vdd}
Vdx vdd_x 0 {vdd}
Xchain vdd_a vdd_b vdd_c vdd_t vdd_x 0 vb_div tankp tankn fb divider_chain

.options method=trap reltol=1e-3 srcsteps=50

.control
set num_threads=1
* vb_div: the bias cell's operating point
op
let vb = v(vb_bias)
set vbv = "$&vb"
echo "vb_div_v = $vbv"
destroy all
alter vvb dc = $vbv
optran 1 1 1 10p 1n 0
let vd = @vda[dc]
set vdv = "$&vd"
let npts = 0
foreach f 3.8 4.0 4.2 4.4 4.6 4.8 5.0 5.2 5.4 5.6 5.8 6.0 6.2
  let fhz = $f*1e9
  let tstep = 1/(50*fhz)
  let tstop = 7.5*32/fhz
  set fs = "$&fhz"
  set ts = "$&tstep"
  set te = "$&tstop"
  alter @vsp[sin] = [ $vdv 0.2 $fs 0 0 0 ]
  alter @vsn[sin] = [ $vdv 0.2 $fs 0 0 180 ]
  tran $ts $te 0 $ts
  let n = length(time)
  set nv = "$&n"
  linearize
  wrdata sine_{$f}.txt v(tankp) v(tankn) v(fb)
  if $f = 4.8
    * mean over the second half of the run, on the uniform grid
    let h = time ge time[length(time)-1]/2
    let ia = -1e3*mean(i(vda)*h)/mean(h)
    let ib = -1e3*mean(i(vdb)*h)/mean(h)
    let ic = -1e3*mean(i(vdc)*h)/mean(h)
    let it = -1e3*mean(i(vdt)*h)/mean(h)
    let isum = ia + ib + ic + it
    echo "idd_div_ma = $&isum"
    echo "idd_cmldiv_a_ma = $&ia"
    echo "idd_cmldiv_b_ma = $&ib"
    echo "idd_cml2cmos_ma = $&ic"
    echo "idd_tspc3_ma = $&it"
  end
  destroy all
  let npts = npts + $nv
end
echo "npts = $&npts"
rusage all
.endc
.end
