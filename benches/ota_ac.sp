ota_ac: differential loop gain of lpf_ota in the p2 network of the filter
.param vdd=3.3 vcm=1.65 vcmi=1.2 vod=0
.csparam cm_out={vcm}
.csparam cm_in={vcmi}
.param c1=13.8p c2=1.381p c3=0.345p cload=0.5p rdc=1e9 kcm=2

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vpd pd 0 0
ib vdd ibias 2u
xdut vdd vss inp inn oap oan cmfb vbcm ibias pd lpf_ota

* tian probes, ota side oa*, network side ob*
vtp obp oap dc 0 ac 0
vtn obn oan dc 0 ac 0
itp 0 obp dc 0 ac 0
itn 0 obn dc 0 ac 0

* p2 network, outp returns to inn
c1p obp inn {c1}
c3p obp inn {c3}
c2n inn vcm {c2}
c1n obn inp {c1}
c3n obn inp {c3}
c2p inp vcm {c2}
clp obp 0 {cload}
cln obn 0 {cload}

* dc path across c1, inputs at vcmi and outputs at vcm +/- vod/2
rfp obp rxp {rdc}
vfp rxp inn dc {vcm + vod/2 - vcmi}
rfn obn rxn {rdc}
vfn rxn inp dc {vcm - vod/2 - vcmi}

* behavioural common-mode loop
bcm cmfb 0 v = v(vbcm) + kcm*((v(obp) + v(obn))/2 - v(vcm))

.control
let gain = vector(5)
let margin = vector(5)
let unity = vector(5)
let product = vector(5)
let index = 0
let drift_out_worst = 0
let drift_in_worst = 0
foreach level -1.6 -0.8 0 0.8 1.6
  alterparam vod = $level
  reset
  op
  * a stuck operating point can still show the wanted differential output at 0 V
  let miss = abs(v(obp) - v(obn) - $level)
  let drift_out = abs((v(obp) + v(obn))/2 - cm_out)
  let drift_in = abs((v(inp) + v(inn))/2 - cm_in)
  if drift_out > vecmax(abs(drift_out_worst))
    let drift_out_worst = (v(obp) + v(obn))/2 - cm_out
  end
  if drift_in > vecmax(abs(drift_in_worst))
    let drift_in_worst = (v(inp) + v(inn))/2 - cm_in
  end
  if miss > 0.01
    echo "Error: the output stands $&miss V from the wanted $level V"
  end
  if drift_out > 0.025
    echo "Error: the output common mode stands $&drift_out V from vcm at $level V"
  end
  if drift_in > 0.025
    echo "Error: the input common mode stands $&drift_in V from vcmi at $level V"
  end

  * voltage injection
  alter @vtp[acmag] = 0.5
  alter @vtn[acmag] = 0.5
  alter @vtn[acphase] = 180
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  alter @itn[acphase] = 0
  ac dec 40 0.1 1g
  set voltage = $curplot
  let vod_out = v(obp) - v(obn)

  * current injection
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @vtn[acphase] = 0
  alter @itp[acmag] = 0.5
  alter @itn[acmag] = 0.5
  alter @itn[acphase] = 180
  ac dec 40 0.1 1g

  let va = {$voltage}.v(oap) - {$voltage}.v(oan)
  let vb = {$voltage}.v(obp) - {$voltage}.v(obn)
  let vi = {$voltage}.v(inp) - {$voltage}.v(inn)
  let tv = -va/vb
  let ir = -(i(vtp) - i(vtn))
  let ti = -ir/(1 + ir)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let odb = db(va/vi)

  * a weak loop or positive feedback at 1 Hz voids the run
  * the zeros stay if a find fails, which ngspice does not report as an error
  let lg_dc = 0
  let lg_real = 0
  let treal = real(t)
  meas ac lg_dc find tdb at=1
  meas ac lg_real find treal at=1
  if lg_dc < 20
    echo "Error: the loop gain at 1 Hz is $&lg_dc dB at $level V, under 20 dB"
  end
  if lg_real <= 0
    echo "Error: the loop gain at 1 Hz has the real part $&lg_real at $level V, no negative feedback"
  end

  meas ac a_dc find odb at=1
  meas ac f_unity when tdb=0 fall=1
  meas ac ph_unity find tph at=f_unity
  let bdb = db(vi/vb)
  meas ac b_unity find bdb at=f_unity
  meas ac b_dc find bdb at=1
  let gain[index] = a_dc
  let margin[index] = 180 + ph_unity
  let unity[index] = f_unity/1e6
  let product[index] = f_unity/10^(b_unity/20)/1e6
  echo "point $level: gain $&a_dc dB, loop gain $&lg_dc dB, ugf $&f_unity Hz, phase at ugf $&ph_unity deg"
  let index = index + 1
end
let gain_db = vecmin(gain)
let pm_deg = vecmin(margin)
print gain_db
print pm_deg
let gain_mid_db = gain[2]
let ugf_mhz = unity[2]
let gbw_mhz = product[2]
print gain_mid_db
print ugf_mhz
print gbw_mhz
let cm_out_mv = 1000*drift_out_worst
let cm_in_mv = 1000*drift_in_worst
print cm_out_mv
print cm_in_mv
.endc
.end
