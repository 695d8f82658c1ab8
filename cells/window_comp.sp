* window_comp: tells the logic when vtune leaves its window.
* Job: two continuous-time comparators with about 20 mV hysteresis on vtune: win_lo = 1 while
*  vtune < vth_lo (0.45 V), win_hi = 1 while vtune > vth_hi (1.35 V); CMOS outputs. Each is a
*  differential pair with diode loads and a cross-coupled pair beside them (hysteresis from the
*  ratio of their widths, Allstot's comparator), a mirror stage to a single end and inverters.
*  The pair's drains swing only between two diode levels, so little charge kicks back into vtune.
*  Low side: PMOS lvt pair (inputs near 0.45 V). High side: NMOS pair (inputs near 1.35 V).
* Ports: vdd, vss supply; ib_cmp 10 uA sourced by bias into this cell's diode; vtune the watched
*  node; vth_lo, vth_hi thresholds from bias; win_lo, win_hi outputs.
.subckt window_comp vdd vss ib_cmp vtune vth_lo vth_hi win_lo win_hi

* ---- bias ----
XDB ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 m=1 $ diode for the 10 uA from bias; Vgs ~0.75 V
XNB pb ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 m=1 $ 10 uA into the PMOS diode
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=1 m=1 $ PMOS reference for the low side's tail

* ---- high side: win_hi = 1 while vtune > vth_hi ----
XTH th ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 m=1 $ tail 10 uA
XH1 xh1 vtune th vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult=1 m=1 $ weak inversion at 5 uA, so the cross-coupled loads give n VT ln 1.4 ~ 10 mV each way
XH2 xh2 vth_hi th vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult=1 m=1 $ matched
XHD1 xh1 xh1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 mult=1 m=1 $ diode load; lvt keeps xh1 ~1.2 V, above the pair's 0.65 V source
XHD2 xh2 xh2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 mult=1 m=1 $ diode load
XHC1 xh1 xh2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 mult=1 m=1 $ cross-coupled, 1.4x the diode: trips at a 1.4:1 current split, ~20 mV hysteresis
XHC2 xh2 xh1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 mult=1 m=1 $ cross-coupled
XHO1 oh1 xh1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 mult=1 m=1 $ copies the vtune side's current
XHO2 oh xh2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 mult=1 m=1 $ copies the vth_hi side's current
XHN1 oh1 oh1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=1 m=1 $ mirror to a single end
XHN2 oh oh1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=1 m=1 $ oh high while vtune < vth_hi
XHIp win_hi oh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ output inverter
XHIn win_hi oh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=1 m=1 $ output inverter

* ---- low side: win_lo = 1 while vtune < vth_lo ----
XTL tl pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=1 m=1 $ tail 10 uA
XL1 xl1 vtune tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 mult=1 m=1 $ lvt: tail headroom over inputs at 0.45 V; weak inversion at 5 uA for ~10 mV each way
XL2 xl2 vth_lo tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 mult=1 m=1 $ matched
XLD1 xl1 xl1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 mult=1 m=1 $ diode load; lvt keeps xl1 ~0.45 V, below the pair's 0.9 V source
XLD2 xl2 xl2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 mult=1 m=1 $ diode load
XLC1 xl1 xl2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=1 mult=1 m=1 $ cross-coupled, 1.4x the diode: ~20 mV hysteresis
XLC2 xl2 xl1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=1 mult=1 m=1 $ cross-coupled
XLO1 ol1 xl1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 mult=1 m=1 $ copies the vtune side's current
XLO2 ol xl2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 mult=1 m=1 $ copies the vth_lo side's current
XLP1 ol1 ol1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 mult=1 m=1 $ mirror to a single end
XLP2 ol ol1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 mult=1 m=1 $ ol high while vtune < vth_lo
XLIp olb ol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ inverter
XLIn olb ol vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=1 m=1 $ inverter
XLJp win_lo olb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 $ output inverter
XLJn win_lo olb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=1 m=1 $ output inverter
Cw1 win_lo vss 5f $ wire load
Cw2 win_hi vss 5f $ wire load
.ends window_comp
