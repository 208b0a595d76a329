.subckt tx_driver d dprev de1 de0 oe pad vdd vddq vss
* held pull-down conductance by code: 40, 60.7, 86.8, 120 ohm
bgh gh vss v = v(de1)>0.9 ? (v(de0)>0.9 ? 1/120 : 1/86.8) : (v(de0)>0.9 ? 1/60.7 : 1/40)
bsd sd vss v = min(max(v(d)/1.8, 0), 1)
bsp sp vss v = min(max(v(dprev)/1.8, 0), 1)
bse se vss v = min(max(v(oe)/1.8, 0), 1)
bpd pad vss i = v(se)*(1-v(sd))*v(pad,vss)*(v(gh) + v(sp)*(1/40 - v(gh)))
bpu vddq pad i = (v(sd)*(1-v(sp))*v(se) + (1-v(se)))*v(vddq,pad)/40
cdie pad vss 150f
.ends tx_driver
