.param gm_ota=150e-6 gout_ota=15e-9 gout_tilt=0 pole_ota=25e6 pole_tilt=0 gm_hold=0 pole_hold=1e-9 gm_cm=100e-6
.subckt lpf_ota vdd vss inp inn outp outn cmfb vbcm ibias pd
vbcm vbcm vss 0.8
rbias ibias vss 300e3

* second pole, its frequency follows the output level
bpole vss x i = (v(inp, inn) - v(x, vss))*2*pi*1e-12*{pole_ota}*(1 + {pole_tilt}*tanh(v(outp, outn)))
cpole x vss 1e-12

* dc hold, its pole far below the sweep
bhold vss y i = (v(inp, inn) - v(y, vss))*2*pi*1e6*{pole_hold}
chold y vss 1e6

* the slope of the output current sets the gain, cmfb sinks both outputs alike
bp vss outp i = ({gm_ota}*v(x, vss) + {gm_hold}*v(y, vss) - {gout_ota}*(v(outp, outn) + {gout_tilt}*ln(cosh(v(outp, outn)))))/2 - {gm_cm}*(v(cmfb, vbcm))
bn vss outn i = -({gm_ota}*v(x, vss) + {gm_hold}*v(y, vss) - {gout_ota}*(v(outp, outn) + {gout_tilt}*ln(cosh(v(outp, outn)))))/2 - {gm_cm}*(v(cmfb, vbcm))
.ends
