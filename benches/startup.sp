startup: the output common mode of lpf_ota with lpf_cmfb from outputs held at a rail
.param vdd=3.3 vcm=1.65 vcmi=1.2 period=1u periods=30
.param nin=54 ntrim=8 nload=14 wload=18.21u
.param side=0
.csparam first={period - 11n}
.csparam first_p1={period/2 - 11n}
.csparam cycle={period}
.csparam count={periods}

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}
vpd pd 0 0
ib vdd ibias 2u
xota vdd vss inp inn outp outn cmfb vbcm ibias pd lpf_ota
xcmfb vdd vss outp outn cmfb vcm vbcm p1 p1b p1d p1db p2d p2db lpf_cmfb

vp1 p1 0 pulse({vdd} 0 {period/2 - 10n} 2n 2n {period/2 + 8n} {period})
vp1b p1b 0 pulse(0 {vdd} {period/2 - 10n} 2n 2n {period/2 + 8n} {period})
vp1d p1d 0 pulse({vdd} 0 {period/2 - 5n} 2n 2n {period/2 + 8n} {period})
vp1db p1db 0 pulse(0 {vdd} {period/2 - 5n} 2n 2n {period/2 + 8n} {period})
vp2 p2 0 pulse(0 {vdd} {period/2} 2n 2n {period/2 - 12n} {period})
vp2d p2d 0 pulse(0 {vdd} {period/2 + 5n} 2n 2n {period/2 - 12n} {period})
vp2db p2db 0 pulse({vdd} 0 {period/2 + 5n} 2n 2n {period/2 - 12n} {period})

* the settle bench's network with its input held at vcm
xcina topa vcm cap_cmim w=4u l=4u m={nin}
xtrima topa vcm cap_cmim w=2u l=2u m={ntrim}
xcinb topb vcm cap_cmim w=4u l=4u m={nin}
xtrimb topb vcm cap_cmim w=2u l=2u m={ntrim}
s1a topa vcmi p1 0 switch
s2a topa inn p2 0 switch
s1b topb vcmi p1 0 switch
s2b topb inp p2 0 switch
.model switch sw vt={vdd/2} vh=0 ron=10 roff=1e13
xcfp inn outp cap_cmim w=4u l=4u m={nin}
xtfp inn outp cap_cmim w=2u l=2u m={ntrim}
xcfn inp outn cap_cmim w=4u l=4u m={nin}
xtfn inp outn cap_cmim w=2u l=2u m={ntrim}
xc3p outp vss cap_cmim w=4u l=4u m={nload}
xc3n outn vss cap_cmim w=4u l=4u m={nload}
xclp outp vss cap_cmim w={wload} l={wload}
xcln outn vss cap_cmim w={wload} l={wload}

* for the operating point only: the inputs 0.45 V below the outputs, as in normal operation
vhold hold 0 pwl(0 {vdd} 1n {vdd} 2n 0)
sfp outp rxp hold 0 switch
vfp rxp inn dc {vcm - vcmi}
sfn outn rxn hold 0 switch
vfn rxn inp dc {vcm - vcmi}

* both outputs at one rail and cmfb at the other, the state that a common-mode loop of the wrong sense would hold
.ic v(outp)={side*vdd} v(outn)={side*vdd} v(cmfb)={(1 - side)*vdd}

.control
* the record keeps 15 digits, so that time points close to a breakpoint stay apart
set numdgt=15
save outp outn vcm
let stop = count*cycle
foreach side 0 1
  alterparam side = $side
  reset
  tran 1n $&stop 0 20n
  let deviation = (v(outp) + v(outn))/2 - v(vcm)
  wrdata startup_$side deviation
end
let startup_first = first
let startup_period = cycle
let startup_band = 0.01
let startup_first_p1 = first_p1
print startup_first
print startup_first_p1
print startup_period
print startup_band
.endc
.end
