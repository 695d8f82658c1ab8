* pfd stand-in (behavioural): ideal tri-state detector, two reset flip-flops, reset through a
* 150 ps delay; hold forces up and dn off. XSPICE digital with every delay set.
.subckt pfd vdd vss ref fb hold up upb dn dnb
Bref refd vss V = v(ref, vss)/v(vdd, vss)
Bfb fbd vss V = v(fb, vss)/v(vdd, vss)
Bho hod vss V = v(hold, vss)/v(vdd, vss)
ain [refd fbd hod] [dref dfb dhold] pfd_adc
apu dhi pfd_pullup
aup dhi dref NULL drst dup dupb pfd_dff
adn dhi dfb NULL drst ddn ddnb pfd_dff
aand [dup ddn] dboth pfd_and
aor [dboth dhold] drst pfd_or
aout [dup dupb ddn ddnb] [upu upbu dnu dnbu] pfd_dac
* outputs at the block's own rails
Bup up vss V = v(upu)*v(vdd, vss)
Bupb upb vss V = v(upbu)*v(vdd, vss)
Bdn dn vss V = v(dnu)*v(vdd, vss)
Bdnb dnb vss V = v(dnbu)*v(vdd, vss)
.model pfd_adc adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model pfd_pullup d_pullup(load=0)
.model pfd_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model pfd_and d_and(rise_delay=150p fall_delay=10p)
.model pfd_or d_or(rise_delay=10p fall_delay=10p)
.ends pfd
