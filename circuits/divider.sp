.subckt divider in ratio0 ratio1 ratio2 out vdd vss

* input inverter, cells count falling edges of in
Nclock_p clock in vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigvt,1)}
Nclock_n clock in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigvt,1)}

* three 2/3 cells, the last one always at the end of its cycle
Xcell0 clock modulus1 ratio0 prescaled0 out vdd vss divider_cell
Xcell1 prescaled0 modulus2 ratio1 prescaled1 modulus1 vdd vss divider_cell
Xcell2 prescaled1 vdd ratio2 prescaled2 modulus2 vdd vss divider_cell

cw_clock clock vss {cwire}
cw_prescaled0 prescaled0 vss {cwire}
cw_prescaled1 prescaled1 vss {cwire}
cw_prescaled2 prescaled2 vss {cwire}
cw_modulus1 modulus1 vss {cwire}
cw_modulus2 modulus2 vss {cwire}
.ends divider
