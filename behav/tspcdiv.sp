* tspcdiv stand-in (behavioural): an ideal /2 on the rising edge, CMOS levels.
.subckt tspcdiv vdd vss clk q
Bc c vss V = v(clk, vss)/v(vdd, vss)
ain [c] [cd] tspc_adc
adiv cd qd tspc_div
aout [qd] [qu] tspc_dac
Bq q vss V = v(qu)*v(vdd, vss)
.model tspc_adc adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)
.model tspc_div d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=50p fall_delay=50p)
.model tspc_dac dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
.ends tspcdiv
