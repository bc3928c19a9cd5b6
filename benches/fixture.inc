* ==========================================================================
* fixture.inc -- the macro as the front end drives it
* ==========================================================================
.include ../cells/biquad.spice

* mode pins 1 = vin, 0 = vcm, and selo = 1 buffers n2
.subckt fixture vsig pdsrc vout vcm vdd vss sel1=0 sel2=1 sel3=0 selo=1 code=6 cl=5p

* vcm and vin
vcm cms  vss {vdd/2}
rcm cms  vcm 100
rin vsig vin 50

* mode and trim levels
vs1 s1s vss {vdd*sel1}
vs2 s2s vss {vdd*sel2}
vs3 s3s vss {vdd*sel3}
vso sos vss {vdd*selo}
vt0 t0s vss {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1s vss {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s vss {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3s vss {vdd*floor(code/8)}

* pins through 1 kohm
rs1 s1s   sel1  1k
rs2 s2s   sel2  1k
rs3 s3s   sel3  1k
rso sos   selo  1k
rt0 t0s   trim0 1k
rt1 t1s   trim1 1k
rt2 t2s   trim2 1k
rt3 t3s   trim3 1k
rpd pdsrc pd    1k

* macro into the ADC's sampling capacitor
xdut vin vout vcm sel1 sel2 sel3 selo trim0 trim1 trim2 trim3 pd vdd vss biquad
cload vout vss {cl}
.ends fixture
