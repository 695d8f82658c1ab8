* cml2cmos stand-in (behavioural): an ideal differential comparator to CMOS levels.
.subckt cml2cmos vdd vss inp inn out
Bd d vss V = v(inp, inn)
ain [d] [dd] c2c_adc
aout [dd] [ou] c2c_dac
Bo out vss V = v(ou)*v(vdd, vss)
.model c2c_adc adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=20p fall_delay=20p)
.model c2c_dac dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
.ends cml2cmos
