buffer_loop: loop gain of the output buffer as a unity follower into 5 pF (Tian probe)
* The buffer's inp sits at vcm (vdd/2 behind 100 ohm, then the 1 kohm of the selo mux).
* The follower loop out -> inn is broken by a Tian probe between out (driver side) and inn
* (load side): Vi in series (v(inn) - v(out) = Vi), Ii injected into inn. DC is undisturbed.
* Run 1: Vi = 1, Ii = 0 gives Tv = -v(out)/v(inn); run 2: Vi = 0, Ii = 1 gives
* Ti = -i_f/(i_f + 1), i_f the probe current from out to inn; then
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's general feedback theorem, Tian's form).
* Supply currents are the iq bench's (from a transient); this bench takes none from its .op.
* Prints: vos_mv (out - inp at DC), dc_gain_db (T at 10 Hz),
* ugb_mhz (where |T| = 1), pm_deg (180 + phase of T there), gm_db (-|T| where its phase is -180).

.include ../build/netlist/buffer.spice
.include ../build/netlist/bias.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3

.include supply.inc
* vcm = vdd/2 through 100 ohm; 1 kohm stands for the selo mux's R_on
Vcm vcms vss {vdd/2}
Rcm vcms vcm 100
Rmux vcm inp 1k

* bias: the macro's own bias cell, on a supply of its own so that Vdd feeds the buffer alone
Vbs vbs vss {vdd}
Vbpd bpd vss 0
Xbias vbn vbp rdy rdyb bpd vbs vss bias

* pd = 0 through 1 kohm
Vpd pds vss 0
Rpd pds pd 1k

X1 inp inn out vbn pd vdd vss buffer
CL out vss 5p

* Tian probe
Vi inn out dc 0 ac 1
Ii vss inn dc 0 ac 0

.control
save vdd#branch vi#branch out inn inp
op
let vos_mv = (v(out) - v(inp))*1e3
echo "vos_mv = $&vos_mv"
ac dec 40 10 1g
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 1g
let tv = -ac1.v(out)/ac1.v(inn)
let i_f = -ac2.i(vi)
let ti = -i_f/(i_f + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let fr = real(frequency)
let dc_gain_db = tdb[0]
let n = length(tdb)
* unity crossing: the first point where |T| falls through 0 dB (log-frequency interpolation)
let k = 1
let kx = 0
while k < n
  if kx = 0
    if tdb[k-1] >= 0
      if tdb[k] < 0
        let kx = k
      end
    end
  end
  let k = k + 1
end
if kx = 0
  echo "buffer_loop error: the loop gain has no unity crossing in 10 Hz .. 1 GHz"
  quit 1
end
let a = tdb[kx-1]/(tdb[kx-1] - tdb[kx])
let ugb_mhz = fr[kx-1]*(fr[kx]/fr[kx-1])^a/1e6
let pm_deg = 180 + tph[kx-1] + a*(tph[kx] - tph[kx-1])
if dc_gain_db < 20
  echo "buffer_loop error: dc loop gain below 20 dB, operating point wrong"
  quit 1
end
echo "dc_gain_db = $&dc_gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
* gain margin: the first point past the unity crossing where the phase falls through -180
let k = kx
let kg = 0
while k < n
  if kg = 0
    if tph[k-1] > -180
      if tph[k] <= -180
        let kg = k
      end
    end
  end
  let k = k + 1
end
if kg > 0
  let b = (tph[kg-1] + 180)/(tph[kg-1] - tph[kg])
  let gm_db = -(tdb[kg-1] + b*(tdb[kg] - tdb[kg-1]))
  echo "gm_db = $&gm_db"
else
  echo "gm_db: phase stays above -180 deg up to 1 GHz (no figure)"
end
quit 0
.endc
.end
