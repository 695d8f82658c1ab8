* window_comp stand-in (behavioural): two ideal comparators with 20 mV hysteresis.
.subckt window_comp vdd vss ib_cmp vtune vth_lo vth_hi win_lo win_hi
Rib ib_cmp vss 10k
Blo lod vss V = v(vth_lo, vss) - v(vtune, vss)
Bhi hid vss V = v(vtune, vss) - v(vth_hi, vss)
ain [lod hid] [dlo dhi] win_adc
aout [dlo dhi] [lou hiu] win_dac
Bwlo win_lo vss V = v(lou)*v(vdd, vss)
Bwhi win_hi vss V = v(hiu)*v(vdd, vss)
.model win_adc adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model win_dac dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
.ends window_comp
