hold_second: the hold bench's move at +1.6 V, held by initial conditions and measured by ngspice
.param vdd=3.3 vcm=1.65 vcmi=1.2 level=1.6
.csparam level_uv={level*1e6}

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}
vpd pd 0 0
ib vdd ibias 2u
xota vdd vss inp inn outp outn cmfb vbcm ibias pd lpf_ota
xcmfb vdd vss outp outn cmfb vcm vbcm p1 p1b p1d p1db p2d p2db lpf_cmfb

vp1 p1 0 pulse(3.3 0 490n 2n 2n 508n 1u)
vp1b p1b 0 pulse(0 3.3 490n 2n 2n 508n 1u)
vp1d p1d 0 pulse(3.3 0 495n 2n 2n 508n 1u)
vp1db p1db 0 pulse(0 3.3 495n 2n 2n 508n 1u)
vp2 p2 0 pulse(0 3.3 500n 2n 2n 488n 1u)
vp2b p2b 0 pulse(3.3 0 500n 2n 2n 488n 1u)
vp2d p2d 0 pulse(0 3.3 505n 2n 2n 488n 1u)
vp2db p2db 0 pulse(3.3 0 505n 2n 2n 488n 1u)

* input capacitors from vcm to the ota in p2 and to vcmi in p1, C2 in feedback, C3 and 0.5 pF on each output
xcina topa vcm cap_cmim w=4u l=4u m=54
xtrima topa vcm cap_cmim w=2u l=2u m=8
xcinb topb vcm cap_cmim w=4u l=4u m=54
xtrimb topb vcm cap_cmim w=2u l=2u m=8
s1a topa vcmi p1 0 closed
s2a topa inn p2 0 closed
s1b topb vcmi p1 0 closed
s2b topb inp p2 0 closed
.model closed sw vt=1.65 vh=0 ron=10 roff=1e13
xcfp inn outp cap_cmim w=4u l=4u m=54
xtfp inn outp cap_cmim w=2u l=2u m=8
xcfn inp outn cap_cmim w=4u l=4u m=54
xtfn inp outn cap_cmim w=2u l=2u m=8
xc3p outp vss cap_cmim w=4u l=4u m=14
xc3n outn vss cap_cmim w=4u l=4u m=14
xclp outp vss cap_cmim w=18.21u l=18.21u
xcln outn vss cap_cmim w=18.21u l=18.21u

.ic v(outp)={vcm + level/2} v(outn)={vcm - level/2} v(inp)={vcmi} v(inn)={vcmi} v(cmfb)=0.824

.control
tran 0.1n 5.6u 0 0.5n
* measures keep about seven digits, so they read the output's distance from its level in uV
let excess = 1e6*(v(outp) - v(outn)) - level_uv
meas tran held find excess at=4.99u
meas tran later find excess at=5.49u
let second_uv = later - held
print second_uv
.endc
.end
