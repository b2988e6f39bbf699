settle: large-signal settling of lpf_ota with lpf_cmfb in a unity-gain charge-transfer loop
.param vdd=3.3 vcm=1.65 vcmi=1.2 swing=0.8 period=1u
* C2 at trim code 8 in and in feedback, C3 and 0.5 pF on each output
.param nin=54 ntrim=8 nload=14 wload=18.21u
* the step comes six periods in, when the common-mode feedback has reached its own level
.param tstep=6.5u
.csparam step_at={tstep}
.csparam phase={period/2 - 10n}
.csparam ideal={2*swing}

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}
vpd pd 0 0
ib vdd ibias 2u
xota vdd vss inp inn outp outn cmfb vbcm ibias pd lpf_ota
xcmfb vdd vss outp outn cmfb vcm vbcm p1 p1b p1d p1db p2d p2db lpf_cmfb

* phases of 490 ns, 10 ns apart, 2 ns edges; p1 is high at the start, the delayed phases 5 ns behind their own
vp1 p1 0 pulse({vdd} 0 {period/2 - 10n} 2n 2n {period/2 + 8n} {period})
vp1b p1b 0 pulse(0 {vdd} {period/2 - 10n} 2n 2n {period/2 + 8n} {period})
vp1d p1d 0 pulse({vdd} 0 {period/2 - 5n} 2n 2n {period/2 + 8n} {period})
vp1db p1db 0 pulse(0 {vdd} {period/2 - 5n} 2n 2n {period/2 + 8n} {period})
vp2 p2 0 pulse(0 {vdd} {period/2} 2n 2n {period/2 - 12n} {period})
vp2d p2d 0 pulse(0 {vdd} {period/2 + 5n} 2n 2n {period/2 - 12n} {period})
vp2db p2db 0 pulse({vdd} 0 {period/2 + 5n} 2n 2n {period/2 - 12n} {period})

* the inputs step at the start of the p2 at tstep, so that the output goes from -swing to +swing
va ina 0 pwl(0 {vcm + swing/2} {tstep} {vcm + swing/2} {tstep + 1n} {vcm - swing/2})
vb inb 0 pwl(0 {vcm - swing/2} {tstep} {vcm - swing/2} {tstep + 1n} {vcm + swing/2})

* input capacitors: bottom plate on the source, top plate to vcmi in p1 and to the ota in p2
xcina topa ina cap_cmim w=4u l=4u m={nin}
xtrima topa ina cap_cmim w=2u l=2u m={ntrim}
xcinb topb inb cap_cmim w=4u l=4u m={nin}
xtrimb topb inb cap_cmim w=2u l=2u m={ntrim}
s1a topa vcmi p1 0 switch
s2a topa inn p2 0 switch
s1b topb vcmi p1 0 switch
s2b topb inp p2 0 switch
.model switch sw vt={vdd/2} vh=0 ron=10 roff=1e13

* feedback capacitors, outp returns to inn
xcfp inn outp cap_cmim w=4u l=4u m={nin}
xtfp inn outp cap_cmim w=2u l=2u m={ntrim}
xcfn inp outn cap_cmim w=4u l=4u m={nin}
xtfn inp outn cap_cmim w=2u l=2u m={ntrim}

xc3p outp vss cap_cmim w=4u l=4u m={nload}
xc3n outn vss cap_cmim w=4u l=4u m={nload}
xclp outp vss cap_cmim w={wload} l={wload}
xcln outn vss cap_cmim w={wload} l={wload}

* for the operating point only, opened before the first edge: the outputs at -swing differential, the inputs
* at vcmi and an ideal common-mode loop; the gate current of the input pair rules out a high-valued dc path
vhold hold 0 pwl(0 {vdd} 1n {vdd} 2n 0)
sfp outp rxp hold 0 switch
vfp rxp inn dc {vcm - swing/2 - vcmi}
sfn outn rxn hold 0 switch
vfn rxn inp dc {vcm + swing/2 - vcmi}
bcm cmaux 0 v = v(vbcm) + 2*((v(outp) + v(outn))/2 - v(vcm))
saux cmaux cmfb hold 0 switch

.control
* the record keeps 15 digits, so that time points close to a breakpoint stay apart
set numdgt=15
save outp outn cmfb
let stop = step_at + phase
tran 0.2n $&stop 0 2n
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
wrdata settle.dat vod vocm
let settle_start = step_at
let settle_end = step_at + phase
let settle_ideal = ideal
print settle_start
print settle_end
print settle_ideal
.endc
.end
