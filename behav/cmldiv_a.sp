* cmldiv_a stand-in (behavioural): an ideal differential /2, CML outputs vdd - 0.4 V to vdd.
.subckt cmldiv_a vdd vss vb_div inp inn outp outn
Bd d vss V = v(inp, inn)
ain [d] [dd] cmldiv_a_adc
adiv dd dq cmldiv_a_div
ainv dq dqb cmldiv_a_inv
aout [dq dqb] [op on] cmldiv_a_dac
Bop outp vss V = v(vdd, vss) - 0.4 + 0.4*v(op)
Bon outn vss V = v(vdd, vss) - 0.4 + 0.4*v(on)
.model cmldiv_a_adc adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model cmldiv_a_div d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10p fall_delay=10p)
.model cmldiv_a_inv d_inverter(rise_delay=1p fall_delay=1p)
.model cmldiv_a_dac dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.ends cmldiv_a
