* cp stand-in (behavioural): the pump as the loop sees it on its real filter. Icp = 50 uA x
* (1 + code) times share, the part of a pulse's charge that stays on the filter (the cell's
* switched drains take the rest back to dump): 0.55 at tt, vctrl 0.9 V (0.52 to 0.65 over the five
* corners; pfdcp's icp_share, 24 Dec 2026). Out of vdd into vctrl while up, from vctrl to vss while
* dn; inputs read as fractions of vdd. Not modelled: the cell's static offset in lock (within 16 ps
* nominal, 41 ps with mismatch, vctrl 0.5 to 1.3 V, five corners), the share's fall toward 1.3 V,
* and the full Icp that the cell gives into a held vctrl.
.subckt cp vdd vss up upb dn dnb ib_cp icp0 icp1 icp2 icp3 vctrl
.param share=0.55
Rib ib_cp vss 10k
Bcp vss vctrl I = {share}*50u*(1 + (v(icp0,vss) + 2*v(icp1,vss) + 4*v(icp2,vss) + 8*v(icp3,vss))/v(vdd,vss))
+ * (v(up,vss) - v(dn,vss))/v(vdd,vss)
.ends cp
