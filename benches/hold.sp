hold: the move of a held differential output of lpf_ota with lpf_cmfb from the end of p2 to the end of p1
.param vdd=3.3 vcm=1.65 vcmi=1.2 period=1u periods=3
* C2 at trim code 8 in and in feedback, C3 and 0.5 pF on each output
.param nin=54 ntrim=8 nload=14 wload=18.21u
.param level=0
.csparam last_p2={(periods - 1)*period - 10n}
.csparam last_p1={(periods - 1)*period + period/2 - 10n}

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}
vpd pd 0 0
ib vdd ibias 2u
xota vdd vss inp inn outp outn cmfb vbcm ibias pd lpf_ota
xcmfb vdd vss outp outn cmfb vcm vbcm p1 p1b p1d p1db p2d p2db lpf_cmfb

* the settle bench's phases
vp1 p1 0 pulse({vdd} 0 {period/2 - 10n} 2n 2n {period/2 + 8n} {period})
vp1b p1b 0 pulse(0 {vdd} {period/2 - 10n} 2n 2n {period/2 + 8n} {period})
vp1d p1d 0 pulse({vdd} 0 {period/2 - 5n} 2n 2n {period/2 + 8n} {period})
vp1db p1db 0 pulse(0 {vdd} {period/2 - 5n} 2n 2n {period/2 + 8n} {period})
vp2 p2 0 pulse(0 {vdd} {period/2} 2n 2n {period/2 - 12n} {period})
vp2d p2d 0 pulse(0 {vdd} {period/2 + 5n} 2n 2n {period/2 - 12n} {period})
vp2db p2db 0 pulse({vdd} 0 {period/2 + 5n} 2n 2n {period/2 - 12n} {period})

* the settle bench's network with its inputs held at vcm, so that no charge crosses it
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

* for the start only, opened in the first p1: the outputs at the level, the inputs at vcmi and an ideal
* common-mode loop. The operating point is solved with both outputs at vcm and the OTA slews them to the
* level in the first 100 ns, because at +1.6 V the extracted cells' operating point did not always converge.
vhold hold 0 pwl(0 {vdd} 300n {vdd} 301n 0)
sfp outp rxp hold 0 switch
vfp rxp inn pwl(0 {vcm - vcmi} 100n {vcm + level/2 - vcmi})
sfn outn rxn hold 0 switch
vfn rxn inp pwl(0 {vcm - vcmi} 100n {vcm - level/2 - vcmi})
bcm cmaux 0 v = v(vbcm) + 2*((v(outp) + v(outn))/2 - v(vcm))
saux cmaux cmfb hold 0 switch

.control
* the record keeps 15 digits, so that time points close to a breakpoint stay apart
set numdgt=15
save outp outn
let stop = last_p1 + 5n
foreach level -1.6 -0.8 0.8 1.6
  alterparam level = $level
  reset
  tran 0.2n $&stop 0 2n
  let vod = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn))/2
  wrdata hold_$level vod vocm
end
let hold_p2 = last_p2
let hold_p1 = last_p1
print hold_p2
print hold_p1
.endc
.end
