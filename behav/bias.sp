* bias stand-in (behavioural): ideal currents and voltages at the design values.
.subckt bias vdd vss pd ib_vco ib_cp ib_buf ib_cmp vb_div vmid vth_lo vth_hi
I_vco vdd ib_vco 100u
I_cp vdd ib_cp 50u
I_buf vdd ib_buf 100u
I_cmp vdd ib_cmp 10u
V_div vb_div vss 0.6
V_mid vmid_s vss 0.9
R_mid vmid_s vmid 2k
V_lo vth_lo vss 0.45
V_hi vth_hi vss 1.35
.ends bias
