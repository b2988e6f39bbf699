settle_ac: closed-loop bandwidth of the settle network, frozen in p2
.param vdd=3.3 vcm=1.65 vcmi=1.2 swing=0.8 period=1u
* C2 at trim code 8 in and in feedback, C3 and 0.5 pF on each output
.param nin=54 ntrim=8 nload=14 wload=18.21u
.param rdc=1e9

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}
vpd pd 0 0
ib vdd ibias 2u
xota vdd vss inp inn outp outn cmfb vbcm ibias pd lpf_ota
xcmfb vdd vss outp outn cmfb vcm vbcm p1 p1b p1d p1db p2d p2db lpf_cmfb

* frozen in p2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2d p2d 0 {vdd}
vp2db p2db 0 0

va ina 0 dc {vcm} ac 0.5
vb inb 0 dc {vcm} ac 0.5 180

* input capacitors, top plates on the ota as in p2
xcina topa ina cap_cmim w=4u l=4u m={nin}
xtrima topa ina cap_cmim w=2u l=2u m={ntrim}
xcinb topb inb cap_cmim w=4u l=4u m={nin}
xtrimb topb inb cap_cmim w=2u l=2u m={ntrim}
r2a topa inn 10
r2b topb inp 10

* feedback capacitors, outp returns to inn
xcfp inn outp cap_cmim w=4u l=4u m={nin}
xtfp inn outp cap_cmim w=2u l=2u m={ntrim}
xcfn inp outn cap_cmim w=4u l=4u m={nin}
xtfn inp outn cap_cmim w=2u l=2u m={ntrim}

xc3p outp vss cap_cmim w=4u l=4u m={nload}
xc3n outn vss cap_cmim w=4u l=4u m={nload}
xclp outp vss cap_cmim w={wload} l={wload}
xcln outn vss cap_cmim w={wload} l={wload}

* dc: outputs at vcm with the inputs at vcmi
rfp outp rxp {rdc}
vfp rxp inn dc {vcm - vcmi}
rfn outn rxn {rdc}
vfn rxn inp dc {vcm - vcmi}

* the common mode held at dc through a resistor too large to load the loop above a few kHz
bcm cmaux 0 v = v(vbcm) + 2*((v(outp) + v(outn))/2 - v(vcm))
rcm cmaux cmfb 1e9

.control
save outp outn
ac dec 50 1k 1g
let gain = db(v(outp) - v(outn))
meas ac gain_dc find gain at=10k
let edge = gain_dc - 3
meas ac f3db_hz when gain=edge fall=1
.endc
.end
