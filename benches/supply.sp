supply: mean vdd current of lpf over ten clock periods at mid-scale, plus the reference current
.param vdd=3.3 vcm=1.65 vcmi=1.2 period=1u vr=0.2
* the mean is taken over periods {start} to {start + count - 1}, after the start-up
.param start=1 count=10
.csparam from_time={start*period}
.csparam to_time={(start + count)*period}

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}
vpd pd 0 0
vbias bias 0 {vdd}
ib bias ibias 2u
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd vss vinp vinn vrefp vrefn fb voutp voutn vcm vcmi ibias pd trim3 trim2 trim1 trim0 p1 p1b p1d p1db p2 p2b
+ p2d p2db lpf

vp1 p1 0 pulse({vdd} 0 {period/2 - 10n} 2n 2n {period/2 + 8n} {period})
vp1b p1b 0 pulse(0 {vdd} {period/2 - 10n} 2n 2n {period/2 + 8n} {period})
vp1d p1d 0 pulse({vdd} 0 {period/2 - 5n} 2n 2n {period/2 + 8n} {period})
vp1db p1db 0 pulse(0 {vdd} {period/2 - 5n} 2n 2n {period/2 + 8n} {period})
vp2 p2 0 pulse(0 {vdd} {period/2} 2n 2n {period/2 - 12n} {period})
vp2b p2b 0 pulse({vdd} 0 {period/2} 2n 2n {period/2 - 12n} {period})
vp2d p2d 0 pulse(0 {vdd} {period/2 + 5n} 2n 2n {period/2 - 12n} {period})
vp2db p2db 0 pulse({vdd} 0 {period/2 + 5n} 2n 2n {period/2 - 12n} {period})

* mid-scale: no differential input, and fb alternating in the middle of every p1, as a running loop holds it
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}
vrefp vrefp 0 {vcm + vr/2}
vrefn vrefn 0 {vcm - vr/2}
vfb fb 0 pulse(0 {vdd} {period/4} 2n 2n {period - 2n} {2*period})

* the start of the fbgain bench: outputs at vcm, OTA inputs at vcmi, cmfb at its running level
.ic v(voutp)={vcm} v(voutn)={vcm} v(xdut.xp)={vcmi} v(xdut.xn)={vcmi} v(xdut.cmfb)=0.82

.control
save vdd#branch vbias#branch
let stop = to_time
tran 1n $&stop 0 20n
meas tran vdd_a avg i(vdd) from=$&from_time to=$&to_time
meas tran bias_a avg i(vbias) from=$&from_time to=$&to_time
let vdd_ua = -1e6*vdd_a
let ibias_ua = -1e6*bias_a
let idd_ua = vdd_ua + ibias_ua
print vdd_ua
print ibias_ua
print idd_ua
.endc
.end
