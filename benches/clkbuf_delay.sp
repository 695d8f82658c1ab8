* clkbuf_delay: the static clock buffer's delay and edges, for the SDC's clock-source lines
* (flow/pll_ctrl/constraint.sdc). Run by `make clkbuf-delay` (build/clkbuf/CORNER, one ngspice
* process a corner, a few seconds), which writes corner.sp there: the kit's process section,
* the corner's temperature and supply (slow: ss, 125 C, 1.71 V; fast: ff, -40 C, 1.89 V).
* The circuit as in the synthesizer (top/powlo_analog.sp): ref, rail to rail at 153.75 MHz (the
* highest reference) with 50 ps edges -> tspcdiv -> clkbuf -> the logic's clock-tree input. Three
* copies side by side on the same ref, loaded with 25, 50 (the design load: a kit clkbuf_16 and
* the wire to it) and 100 fF: the slope of delay against load is the buffer's drive.
* Printed (ns; after 8 reference periods, so the divider has settled; rise and fall of y):
*   tspc_rise_ns, tspc_fall_ns   ref rising edge to q (vdd/2), 50 fF case
*   buf_rise_ns, buf_fall_ns     q to y (vdd/2), the buffer alone, 50 fF
*   src_rise_ns, src_fall_ns     ref rising edge to y: the clock's source latency
*   n_fall_ns, n_rise_ns         ref rising edge to the first inverter's output n (vdd/2): the
*                                source latency up to the output stage (n falls as y rises)
*   nslew_fall_ns, nslew_rise_ns n 10-90 %: the output stage's input edge
*   slew_rise_ns, slew_fall_ns   y 10-90 % at 50 fF
*   rdrive_rise_kohm, rdrive_fall_kohm  (delay at 100 fF - delay at 25 fF) / 75 fF
.include corner.sp
.include ../../../cells/tspcdiv.sp
.include ../../../cells/clkbuf.sp

Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 1n 50p 50p {0.5/153.75e6 - 50p} {1/153.75e6})
X1 vdd 0 ref q1 tspcdiv
Xb1 vdd 0 q1 y1 clkbuf
C1 y1 0 25f
X2 vdd 0 ref q2 tspcdiv
Xb2 vdd 0 q2 y2 clkbuf
C2 y2 0 50f
X3 vdd 0 ref q3 tspcdiv
Xb3 vdd 0 q3 y3 clkbuf
C3 y3 0 100f

.options method=trap reltol=1e-4

.control
set num_threads=1
tran 1p 80n
let vh = vdd/2
* the 9th and 10th reference rising edges: y rises after one, falls after the next
meas tran tr1 when v(ref)=vh rise=9
meas tran tr2 when v(ref)=vh rise=10
meas tran qr when v(q2)=vh rise=5
meas tran qf when v(q2)=vh fall=5
meas tran yr when v(y2)=vh rise=5
meas tran yf when v(y2)=vh fall=5
meas tran yr1 when v(y1)=vh rise=5
meas tran yf1 when v(y1)=vh fall=5
meas tran yr3 when v(y3)=vh rise=5
meas tran yf3 when v(y3)=vh fall=5
* the first inverter's output n (inverted: n falls after q rises)
meas tran nf when v(xb2.n)=vh fall=5
meas tran nr when v(xb2.n)=vh rise=5
meas tran nf90 when v(xb2.n)={0.9*vdd} fall=5
meas tran nf10 when v(xb2.n)={0.1*vdd} fall=5
meas tran nr10 when v(xb2.n)={0.1*vdd} rise=5
meas tran nr90 when v(xb2.n)={0.9*vdd} rise=5
meas tran r10 when v(y2)={0.1*vdd} rise=5
meas tran r90 when v(y2)={0.9*vdd} rise=5
meas tran f90 when v(y2)={0.9*vdd} fall=5
meas tran f10 when v(y2)={0.1*vdd} fall=5
* which reference edge each y edge follows: the nearer one before it
let kr = (qr - tr1) gt 5e-9
let kf = (qf - tr1) gt 5e-9
let tref_r = tr1 + kr * (tr2 - tr1)
let tref_f = tr1 + kf * (tr2 - tr1)
let tspc_rise_ns = (qr - tref_r) * 1e9
let tspc_fall_ns = (qf - tref_f) * 1e9
let buf_rise_ns = (yr - qr) * 1e9
let buf_fall_ns = (yf - qf) * 1e9
let src_rise_ns = (yr - tref_r) * 1e9
let src_fall_ns = (yf - tref_f) * 1e9
let n_fall_ns = (nf - tref_r) * 1e9
let n_rise_ns = (nr - tref_f) * 1e9
let nslew_fall_ns = (nf10 - nf90) * 1e9
let nslew_rise_ns = (nr90 - nr10) * 1e9
let slew_rise_ns = (r90 - r10) * 1e9
let slew_fall_ns = (f10 - f90) * 1e9
let rdrive_rise_kohm = (yr3 - yr1) / 75e-15 / 1e3
let rdrive_fall_kohm = (yf3 - yf1) / 75e-15 / 1e3
echo "tspc_rise_ns = $&tspc_rise_ns"
echo "tspc_fall_ns = $&tspc_fall_ns"
echo "buf_rise_ns = $&buf_rise_ns"
echo "buf_fall_ns = $&buf_fall_ns"
echo "src_rise_ns = $&src_rise_ns"
echo "src_fall_ns = $&src_fall_ns"
echo "n_fall_ns = $&n_fall_ns"
echo "n_rise_ns = $&n_rise_ns"
echo "nslew_fall_ns = $&nslew_fall_ns"
echo "nslew_rise_ns = $&nslew_rise_ns"
echo "slew_rise_ns = $&slew_rise_ns"
echo "slew_fall_ns = $&slew_fall_ns"
echo "rdrive_rise_kohm = $&rdrive_rise_kohm"
echo "rdrive_fall_kohm = $&rdrive_fall_kohm"
.endc
.end
