x_loop testbench
* ==========================================================================
* x_loop.sp -- DVCC X loop gain on the drawn core
* ==========================================================================
.include ../build/netlist/leaves.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3

* -- Circuit ---------------------------------------------------------------
.include supply.inc

* vcm behind 100 ohm, y1 and y2 behind 50 ohm
vcms vcms vss {vdd/2}
rcm  vcms vcm 100
vy1  y1s  vss {vdd/2} ac 0
ry1  y1s  y1  50
vy2  y2s  vss {vdd/2}
ry2  y2s  y2  50

* pd low through 1 kohm
vpd pds vss 0
rpd pds pd 1k

* core one level down, so its nets are named as in the macro (core_nets.inc)
.subckt xwrap y1 y2 vcm xs pd x zp zm to vbn rdy rdyb vdd vss
xcore y1 y2 vcm xs pd x zp zm to vbn rdy rdyb vdd vss core
.ends
xdut y1 y2 vcm xs pd x zn2 zn1 zn1 vbn rdy rdyb vdd vss xwrap
xref ref_vbn ref_vbp ref_rdy ref_rdyb vss vdd vss bias

* Tian probe at the Kelvin point, where the macro joins x and xs
vt xs  x dc 0 ac 0
it vss x dc 0 ac 0

* filter nodes, 10 pF to vcm and a 100 kohm DC hold
vhold hold vss  {vdd/2}
cn2   zn2  vcm  10p
rn2   zn2  hold 100k
cn1   zn1  vcm  10p
rn1   zn1  hold 100k

* -- Analysis --------------------------------------------------------------
.include core_nets.inc
.control
set fail = 0

* operating point
save v(x) v(xs) v(y1) v(y2) v(vcm) i(vt) vdd xref.rbl xdut.$core_rbl
set biased = ( xdut )
set prev = $curplot
op
strcmp cres $curplot $prev
if $cres <> 0
  let dv = (v(x)-v(vcm))*1e3
  echo "vx_minus_vcm_mv = $&dv"
else
  echo "error: operating point failed"
  quit 1
end
.endc
.include bias_guard.inc
.control

* loop gain by Tian's probe
* Run 1 drives vt and gives a = v(x)/v(xs).  Run 2 drives the current source
* it and gives i_f = -i(vt).  With r = i_f (1 - a), T = -(a + r)/(1 + r).
alter vt acmag = 1
alter it acmag = 0
set prev = $curplot
ac dec 50 10k 2g
strcmp cres $curplot $prev
if $cres = 0
  echo "error: loop-gain ac run 1 failed"
  quit 1
end
let a = v(x)/v(xs)
alter vt acmag = 0
alter it acmag = 1
set prev = $curplot
ac dec 50 10k 2g
strcmp cres $curplot $prev
if $cres <> 0
  let iff = -i(vt)
  let r = iff*(1 - ac1.a)
  let t = -(ac1.a + r)/(1 + r)
  let tm = mag(t)
  let tph = 180/pi*cph(t)
else
  echo "error: loop-gain ac runs failed"
  quit 1
end
let ugf = 1e99
let phu = 1e99
meas ac ugf when tm=1 cross=last
meas ac phu find tph when tm=1 cross=last
if ugf > 1e98
  echo "error: ugf measure failed"
  set fail = 1
else
  if phu > 1e98
    echo "error: pm measure failed"
    set fail = 1
  else
    let pm = 180 + phu
    if pm > 180
      let pm = pm - 360
    end
    if pm <= -180
      let pm = pm + 360
    end
    let ugfm = ugf/1e6
    echo "pm_deg = $&pm"
    echo "ugf_mhz = $&ugfm"
  end
end

* |T| at 1 MHz
* Below about 200 kHz x also reaches the vcm input through R and the 100 ohm
* source, so T starts near -180 deg.  Above 1 MHz that path is under 0.01.
let tdb = 1e99
meas ac tdb find vdb(t) at=1e6
if tdb > 1e98
  echo "error: loop gain measure failed"
  set fail = 1
else
  echo "loop_gain_db_1mhz = $&tdb"
end

* closed follower lag at 1 MHz
alter it acmag = 0
alter vy1 acmag = 1
set prev = $curplot
ac dec 50 10k 100meg
strcmp cres $curplot $prev
if $cres <> 0
  let fph = 180/pi*cph(v(x)/v(y1))
else
  echo "error: follower ac run failed"
  quit 1
end
let lagp = 1e99
meas ac lagp find fph at=1e6
if lagp > 1e98
  echo "error: lag measure failed"
  set fail = 1
else
  let lag = -lagp
  echo "lag_deg = $&lag"
end
if $fail = 1
  quit 1
end
.endc
.end
