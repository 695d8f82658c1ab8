* cp stand-in (behavioural): ideal pump, Icp = 50 uA x (1 + code) out of vdd into vctrl while
* up, from vctrl to vss while dn. Inputs read as fractions of vdd.
.subckt cp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl
Rib ib_cp vss 10k
Bcp vss vctrl I = 50u*(1 + (v(icp0,vss) + 2*v(icp1,vss) + 4*v(icp2,vss) + 8*v(icp3,vss))/v(vdd,vss))
+ * (v(up,vss) - v(dn,vss))/v(vdd,vss)
.ends cp
