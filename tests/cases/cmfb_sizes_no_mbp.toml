# lpf_cmfb sizes with no MBPp or MBPn, as the sizes of the circuit with a lone nmos to vbcm had
cell = "lpf_cmfb"

[device.CSp]
w = 4
l = 4
units = 8
[device.CSn]
w = 4
l = 4
units = 8
[device.CRp]
w = 4
l = 4
units = 4
[device.CRn]
w = 4
l = 4
units = 4
[device.MVNp]
w = 0.3
l = 0.45
ng = 1
[device.MVPp]
w = 0.6
l = 0.4
ng = 1
[device.MONp]
w = 0.3
l = 0.45
ng = 1
[device.MOPp]
w = 0.6
l = 0.4
ng = 1
[device.MBNp]
w = 0.3
l = 0.45
ng = 1
[device.MFp]
w = 0.3
l = 0.45
ng = 1
[device.MVNn]
w = 0.3
l = 0.45
ng = 1
[device.MVPn]
w = 0.6
l = 0.4
ng = 1
[device.MONn]
w = 0.3
l = 0.45
ng = 1
[device.MOPn]
w = 0.6
l = 0.4
ng = 1
[device.MBNn]
w = 0.3
l = 0.45
ng = 1
[device.MFn]
w = 0.3
l = 0.45
ng = 1

# at tt: capacitance on cmfb (fF), the share of the sensed common mode at the sink gates, the error
# left after a period, the common-mode loop gain at DC, and the worst refresh time constants (ns)
[notes]
gate_ff = 300.6
unit_ff = 24.64
division = 0.5674
refresh = 0.6667
loop_gain_db = 76.41
cmfb_v = 0.8237
vbcm_v = 0.8242
tau_vcm_ns = 1.214
tau_output_ns = 1.406
tau_vbcm_ns = 0.8255
tau_cmfb_ns = 0.8255
