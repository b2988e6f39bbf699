powerdown: vdd current of lpf with pd high and the clocks stopped
.param vdd=3.3 vcm=1.65 vcmi=1.2

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}
vpd pd 0 {vdd}
* the power-down switch sinks ibias to vss, so its own source keeps it out of the vdd current
vbias bias 0 {vdd}
ib bias ibias 2u
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vfb fb 0 0
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}
vrefp vrefp 0 {vcm}
vrefn vrefn 0 {vcm}
xdut vdd vss vinp vinn vrefp vrefn fb voutp voutn vcm vcmi ibias pd trim3 trim2 trim1 trim0 p1 p1b p1d p1db p2 p2b
+ p2d p2db lpf

* every phase low, every complement high
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2d p2d 0 0
vp2db p2db 0 {vdd}

* without a path to ground the nodes that power-down leaves floating keep the operating point from
* converging; the current of these paths, in proportion to 1/rshunt, is taken out by a second operating
* point at twice the value
.option rshunt=1e11

.control
op
let shunted_na = -1e9*i(vdd)
let drive_na = 1e9*(abs(i(vp1)) + abs(i(vp1b)) + abs(i(vp1d)) + abs(i(vp1db)) + abs(i(vp2)) + abs(i(vp2b)))
let drive_na = drive_na + 1e9*(abs(i(vp2d)) + abs(i(vp2db)) + abs(i(vpd)) + abs(i(vfb)))
print shunted_na
set first = $curplot

option rshunt=2e11
op
let half_na = -1e9*i(vdd)
let drive_na = {$first}.drive_na + 1e9*(abs(i(vp1)) + abs(i(vp1b)) + abs(i(vp1d)) + abs(i(vp1db)) + abs(i(vp2)))
let drive_na = drive_na + 1e9*(abs(i(vp2b)) + abs(i(vp2d)) + abs(i(vp2db)) + abs(i(vpd)) + abs(i(vfb)))
let ibias_na = -1e9*i(vbias)
let idd_na = 2*half_na - {$first}.shunted_na
print half_na
print ibias_na
print drive_na

* at a true operating point the phase, fb and pd sources carry only their nodes' rshunt currents, some nA;
* a fallback that ends with nodes still moving draws microamperes from them
if drive_na > 50
  echo Error: the gates draw $&drive_na nA, so the operating point did not converge
else
  print idd_na
end
.endc
.end
