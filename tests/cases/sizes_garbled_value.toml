# provisional sizes from a short gm/ID sweep at tt, 27 C; w is the total width in um, l in um, ng the number of fingers
cell = "lpf_ota"

[device.M1a]
w = 96.0
l = 1.0
ng = 8
[device.M1b]
w = 96.0
l = 1.0
ng = 8
[device.M0]
w = 72.0
l = 2.0
ng = 8
[device.M0c]
w = 60.0
l = "1.0u"
ng = 6
[device.M3a]
w = 22.0
l = 2.0
ng = 4
[device.M3b]
w = 22.0
l = 2.0
ng = 4
[device.M5a]
w = 15.0
l = 1.0
ng = 2
[device.M5b]
w = 15.0
l = 1.0
ng = 2
[device.M7a]
w = 36.0
l = 2.0
ng = 4
[device.M7b]
w = 36.0
l = 2.0
ng = 4
[device.M9a]
w = 50.0
l = 1.0
ng = 5
[device.M9b]
w = 50.0
l = 1.0
ng = 5
[device.MB1]
w = 1.6
l = 2.0
ng = 1
[device.MB2]
w = 1.6
l = 2.0
ng = 1
[device.MB3]
w = 1.6
l = 2.0
ng = 1
[device.MP2]
w = 5.0
l = 2.0
ng = 1
[device.MP2c]
w = 7.0
l = 1.0
ng = 1
[device.MP3]
w = 1.0
l = 4.0
ng = 1
[device.MP4]
w = 5.0
l = 2.0
ng = 1
[device.MP4c]
w = 7.0
l = 1.0
ng = 1
[device.MN4]
w = 0.6
l = 6.0
ng = 1
[device.MP5]
w = 5.0
l = 2.0
ng = 1
[device.MP5c]
w = 7.0
l = 1.0
ng = 1
[device.MN5]
w = 1.6
l = 2.0
ng = 1
[device.MI1]
w = 2.0
l = 0.45
ng = 1
[device.MI2]
w = 1.0
l = 0.45
ng = 1
[device.MS1]
w = 1.0
l = 0.45
ng = 1
[device.MS2]
w = 1.0
l = 0.45
ng = 1
[device.MS3]
w = 1.0
l = 0.45
ng = 1
[device.MS4]
w = 1.0
l = 0.45
ng = 1
[device.MS5]
w = 1.0
l = 0.45
ng = 1
[device.MS6]
w = 1.0
l = 0.45
ng = 1
