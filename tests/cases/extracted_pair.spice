* a pair of nets as magic writes them with rc extraction
.subckt pair vdd vss inp inn outp
X0 outp inp__label2xt0 vss vss sg13_hv_nmos w=1u l=1u
Cw0 inp__label2xt0 inn__label3xt1 2.5e-16
Cw1 inp__label2xt0 vss 1.0e-15
Cw2 inp__label2xt4 vss 0.5e-15
Cw3 inn__label3xt1 vss 1.25f
Cw4 inp__label2xt0 inp__label2xt4 7e-16
Cw5 outp vdd 3e-15
Rw0 inp__label2xt0 inp__label2xt4 12.5
.ends pair
.subckt other a b
C0 a b 1p
.ends other
