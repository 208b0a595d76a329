.subckt odt pad en vdd vddq vss
bodt vddq pad i = min(max(v(en)/1.8, 0), 1)*v(vddq,pad)/40
.ends odt
