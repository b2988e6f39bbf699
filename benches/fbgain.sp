fbgain: the gain of lpf from Vi2 at each fb level against its gain from Vi1, from steps taken at one start
.param vdd=3.3 vcm=1.65 vcmi=1.2 period=1u
* the steps come in the middle of p1 of period {start}, so that both reach the output at the end of its p2;
* Vi1 steps by vr, so that each input moves as far as its reference does
.param start=0 count=2 vr=0.2
.param vi1=0 vref=0 fbhigh=1
.param tstep={start*period + period/4}
.csparam first={start*period + period - 10n}
.csparam cycle={period}
.csparam periods={count}
.csparam step_size={vr}
.csparam stop_at={start*period + count*period - 5n}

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
vfb fb 0 {fbhigh*vdd}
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

* Vi1 steps by vi1 and vrefp - vrefn by vref, both about vcm
vinp vinp 0 pwl(0 {vcm} {tstep} {vcm} {tstep + 1n} {vcm + vi1/2})
vinn vinn 0 pwl(0 {vcm} {tstep} {vcm} {tstep + 1n} {vcm - vi1/2})
vrefp vrefp 0 pwl(0 {vcm} {tstep} {vcm} {tstep + 1n} {vcm + vref/2})
vrefn vrefn 0 pwl(0 {vcm} {tstep} {vcm} {tstep + 1n} {vcm - vref/2})

* the outputs start at vcm, the OTA inputs at vcmi and cmfb at 0.82 V, its level at tt in a running filter
* (0.8238 V after 20 periods); started from the operating point alone, the output common mode read 1.338 V
* after the first period and 1.642 V after the tenth at tt (runs of 2026-12-22 without this line)
.ic v(voutp)={vcm} v(voutn)={vcm} v(xdut.xp)={vcmi} v(xdut.xn)={vcmi} v(xdut.cmfb)=0.82

.control
* the record keeps 15 digits, so that time points close to a breakpoint stay apart
set numdgt=15
save voutp voutn
let stop = stop_at
let size = step_size

* the baseline, then each step from the same start
alterparam fbhigh=1
reset
tran 1n $&stop 0 20n
let vod = v(voutp) - v(voutn)
wrdata fbgain_base vod

alterparam vi1=$&size
reset
tran 1n $&stop 0 20n
let vod = v(voutp) - v(voutn)
wrdata fbgain_vi1 vod

alterparam vi1=0
alterparam vref=$&size
reset
tran 1n $&stop 0 20n
let vod = v(voutp) - v(voutn)
wrdata fbgain_high vod

alterparam fbhigh=0
reset
tran 1n $&stop 0 20n
let vod = v(voutp) - v(voutn)
wrdata fbgain_low vod

let fbgain_first = first
let fbgain_period = cycle
let fbgain_count = periods
let fbgain_step = step_size
print fbgain_first
print fbgain_period
print fbgain_count
print fbgain_step
.endc
.end
