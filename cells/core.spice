* core: the DVCCTA with its bias and the filter resistor R -- the block that is drawn.
* Hand-written; decks .include it.  Ports as the DVCCTA's terminals (architecture section 3):
*   y1 y2   DVCC inputs (n1 and in1 in the filter)
*   vcm     common mode: R's far end, the TA's inp, the DVCC's reference pair
*   zp zm   DVCC current outputs (+i_x into n2, -i_x into n1)
*   to      TA output: sources gm (v(vcm) - v(zp)) -- inp = vcm, inn = zp = n2 (design review R1)
*   vbn     bias for blocks outside the core (the output buffer)
*   rdy rdyb  the bias cell's ready detector (opens the clamps)
*   pd      power-down, 1 = off
.subckt core y1 y2 vcm zp zm to vbn rdy rdyb pd vdd vss
xbias vbn vbp rdy rdyb pd vdd vss bias
* X is forced and sensed at R's terminal (Kelvin): x and xs meet here, at the resistor.
xdvcc y1 y2 vcm x x zp zm vbn vbp pd vdd vss dvcc
xta   vcm zp to vbp vdd vss ta
* R = 15.9 kohm: four rppd units w = 1u, l = 15.1u (3.975 kohm each at tt), the unit that the bias
* cell's R_B is made of, so that gm R is a ratio of like resistors (architecture section 1).
xr1 x  r1 vss rppd w=1u l=15.1u b=0 m=1
xr2 r1 r2 vss rppd w=1u l=15.1u b=0 m=1
xr3 r2 r3 vss rppd w=1u l=15.1u b=0 m=1
xr4 r3 vcm vss rppd w=1u l=15.1u b=0 m=1
* wire load of the x net (DVCC output to R): estimate 15 fF
xcx x vss cparasitic c=15f
.ends core
