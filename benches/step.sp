step: a differential input step of lpf at trim code 8, its output read at the end of every p2 before and after it
.param vdd=3.3 vcm=1.65 vcmi=1.2 period=1u first=30 vstep=0.1 periods=90
.csparam step_first={first}
.csparam step_period={period}
.csparam step_size={vstep}
.csparam step_last={periods - 1}
.csparam stop_at={periods*period}

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}
vpd pd 0 0
vbias bias 0 {vdd}
ib bias ibias 2u
xdut vdd vss vinp vinn vrefp vrefn fb voutp voutn vcm vcmi ibias pd trim3 trim2 trim1 trim0
+ p1 p1b p1d p1db p2 p2b p2d p2db lpf

* trim code 8, fb high, equal references, so that the output follows Vi1 alone
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vfb fb 0 {vdd}
vrefp vrefp 0 {vcm}
vrefn vrefn 0 {vcm}

* the step lands at the start of p1 of period first, so the end of that period's p2 is its first sample
vinp vinp 0 pwl(0 {vcm} {first*period} {vcm} {first*period + 2n} {vcm + vstep/2})
vinn vinn 0 pwl(0 {vcm} {first*period} {vcm} {first*period + 2n} {vcm - vstep/2})

vp1 p1 0 pulse({vdd} 0 {period/2 - 10n} 2n 2n {period/2 + 8n} {period})
vp1b p1b 0 pulse(0 {vdd} {period/2 - 10n} 2n 2n {period/2 + 8n} {period})
vp1d p1d 0 pulse({vdd} 0 {period/2 - 5n} 2n 2n {period/2 + 8n} {period})
vp1db p1db 0 pulse(0 {vdd} {period/2 - 5n} 2n 2n {period/2 + 8n} {period})
vp2 p2 0 pulse(0 {vdd} {period/2} 2n 2n {period/2 - 12n} {period})
vp2b p2b 0 pulse({vdd} 0 {period/2} 2n 2n {period/2 - 12n} {period})
vp2d p2d 0 pulse(0 {vdd} {period/2 + 5n} 2n 2n {period/2 - 12n} {period})
vp2db p2db 0 pulse({vdd} 0 {period/2 + 5n} 2n 2n {period/2 - 12n} {period})

* the start of the fbgain bench: outputs at vcm, OTA inputs at vcmi, cmfb at its running level
.ic v(voutp)={vcm} v(voutn)={vcm} v(xdut.xp)={vcmi} v(xdut.xn)={vcmi} v(xdut.cmfb)=0.82

.control
set numdgt=15
save voutp voutn
let stop = stop_at
tran 1n $&stop 0 5n
let vod = v(voutp) - v(voutn)
let vocm = (v(voutp) + v(voutn))/2
wrdata step vod vocm
let step_first_period = step_first
let step_period_s = step_period
let step_size_v = step_size
let step_last_period = step_last
print step_first_period
print step_period_s
print step_size_v
print step_last_period
.endc
.end
