* lpf from ideal switches, capacitors at trim code 8 and an OTA of gain 1e4 whose outputs an ideal
* common-mode loop holds about vcm; the vinp half's C2 drives xp, whose feedback comes from voutn
.subckt lpf vdd vss vinp vinn vrefp vrefn fb voutp voutn vcm vcmi ibias pd trim3 trim2 trim1 trim0 p1 p1b p1d
+ p1db p2 p2b p2d p2db
xhalfp vinp vrefp vrefn fb xp voutn vcm vcmi vdd trim3 trim2 trim1 trim0 p1 p1d p2 p2d lpf_ideal_half
xhalfn vinn vrefn vrefp fb xn voutp vcm vcmi vdd trim3 trim2 trim1 trim0 p1 p1d p2 p2d lpf_ideal_half

* ota: one pole of 200 uS into 1 pF, gain 1e4, off when pd is high
bota 0 od i = 200u*(v(xp) - v(xn))*(v(pd) < 1.65)
rota od 0 50meg
cota od 0 1p
bop voutp 0 v = v(vcm) + v(od)/2
bon voutn 0 v = v(vcm) - v(od)/2
* the real cell's common-mode feedback net, which the benches start at its level
rcmfb cmfb vss 1meg

* the budget's 64 uA of the OTA and its bias from vdd, ibias into 300 kohm; with pd high, none from vdd
* and ibias sunk to vss
bdd vdd vss i = 64u*(v(pd) < 1.65)
rib ibias vss 300k
spd ibias vss pd vss ideal_switch
.model ideal_switch sw vt=1.65 vh=0 ron=10 roff=1e13
.ends

* one half: vin the input, high the reference at fb high, low the other, sum the OTA input, out its feedback output
.subckt lpf_ideal_half vin high low fb sum out vcm vcmi vdd trim3 trim2 trim1 trim0 p1 p1d p2 p2d
ssample b2 vin p1d 0 ideal_switch
sref b2 ref p2d 0 ideal_switch
shigh ref high fb 0 ideal_switch
slow ref low vdd fb ideal_switch
stopv t2 vcmi p1 0 ideal_switch
stopx t2 sum p2 0 ideal_switch
c2 t2 b2 1330.56f

* trim units: on, the bottom plate follows b2; off, it sits at vcm
ct0 t2 bt0 6.32f
ct1 t2 bt1 12.64f
ct2 t2 bt2 25.28f
ct3 t2 bt3 50.56f
son0 bt0 b2 trim0 0 ideal_switch
soff0 bt0 vcm vdd trim0 ideal_switch
son1 bt1 b2 trim1 0 ideal_switch
soff1 bt1 vcm vdd trim1 ideal_switch
son2 bt2 b2 trim2 0 ideal_switch
soff2 bt2 vcm vdd trim2 ideal_switch
son3 bt3 b2 trim3 0 ideal_switch
soff3 bt3 vcm vdd trim3 ideal_switch

* C3 reset in p1, across the OTA in p2; C1 across the OTA always
s3v a3 vcmi p1 0 ideal_switch
s3x a3 sum p2 0 ideal_switch
s3r o3 vcm p1d 0 ideal_switch
s3o o3 out p2d 0 ideal_switch
c3 a3 o3 344.96f
c1 sum out 13.8p
.model ideal_switch sw vt=1.65 vh=0 ron=10 roff=1e13
.ends
