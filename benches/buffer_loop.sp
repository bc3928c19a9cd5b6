buffer_loop testbench
* ==========================================================================
* buffer_loop.sp -- output buffer loop gain as a follower into 5 pF
* ==========================================================================
.include ../build/netlist/buffer.spice
.include ../build/netlist/bias.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3

* -- Circuit ---------------------------------------------------------------
.include supply.inc

* vcm through the selo mux's 1 kohm
Vcm  vcms vss {vdd/2}
Rcm  vcms vcm 100
Rmux vcm  inp 1k

* bias on its own supply, so Vdd feeds the buffer alone
Vbs   vbs vss {vdd}
Vbpd  bpd vss 0
Xbias vbn vbp rdy rdyb bpd vbs vss bias

* pd low through 1 kohm
Vpd pds vss 0
Rpd pds pd  1k

* buffer into the ADC's 5 pF
X1 inp inn out vbn pd vdd vss buffer
CL out vss 5p

* Tian probe between out and inn
Vi inn out dc 0 ac 1
Ii vss inn dc 0 ac 0

* -- Analysis --------------------------------------------------------------
.control
save vdd#branch vi#branch out inn inp

* offset
op
let vos_mv = (v(out) - v(inp))*1e3
echo "vos_mv = $&vos_mv"

* loop gain, Tian's form of Middlebrook's theorem
* Run 1 drives Vi and gives Tv = -v(out)/v(inn).  Run 2 drives Ii and gives
* Ti = -i_f/(i_f + 1).  T = (Tv Ti - 1)/(Tv + Ti + 2).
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
* unity crossing, interpolated on log frequency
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
* gain margin where the phase falls through -180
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
