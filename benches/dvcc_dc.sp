dvcc_dc testbench
* ==========================================================================
* dvcc_dc.sp -- DVCC DC operating point and small-signal figures
* ==========================================================================
.include ../build/netlist/dvcc.spice
.include ../build/netlist/bias.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3

* -- Circuit ---------------------------------------------------------------
.include supply.inc

* vcm and inputs
vcms vcms vss {vdd/2}
rcm  vcms vcm 100
vy1  y1s  vss {vdd/2} ac 0
ry1  y1s  y1  50
vy2  y2s  vss {vdd/2}
ry2  y2s  y2  50

* pd raised at 0.1 us
vpd pds vss pwl(0 0 0.1u 0 0.102u {vdd})
rpd pds pd 1k

* bias on its own supply, so idd is the DVCC's alone
vddb vddb vss {vdd}
vbpd bpd vss pwl(0 0 0.1u 0 0.102u {vdd})
xbias vbn vbp rdy rdyb bpd vddb vss bias

* DVCC with xs on x, test current into x
xdut y1 y2 vcm x x zp zm vbn vbp pd vdd vss dvcc
ix  vss x  dc 0
vmr x   xr 0

* R, four units
xr1 xr r1  vss rppd w=1u l=15.1u b=0 m=1
xr2 r1 r2  vss rppd w=1u l=15.1u b=0 m=1
xr3 r2 r3  vss rppd w=1u l=15.1u b=0 m=1
xr4 r3 vcm vss rppd w=1u l=15.1u b=0 m=1

* zp and zm held at vcm by ammeters, as the filter's loop holds n1 and n2
vhold hold vss  {vdd/2}
vzp   zp   hold 0 ac 0
vzm   zm   hold 0 ac 0

* -- Analysis --------------------------------------------------------------
.control
set fail = 0

* operating point
* The zp and zm error currents are i(zp) - i_x and i(zm) + i_x.  In band-pass
* they move n2 by (e_zp + e_zm) / gm, while the x offset moves n1 only.
set prev = $curplot
op
strcmp cres $curplot $prev
if $cres = 0
  echo "error: operating point failed"
  quit 1
end
let vc = v(vcms) - v(vss)
set vcs = "$&vc"
let vdv = v(vdd) - v(vss)
set vdds = "$&vdv"
let idd = -i(vdd)*1e6
let ezp = (i(vzp) - i(vmr))*1e6
let ezm = (i(vzm) + i(vmr))*1e6
let vxos = (v(x)-v(vcm))*1e3
let isx = @n.xdut.xm14.nsg13_hv_nmos[ids]*1e6
set f_idd = "$&idd"
set f_ezp = "$&ezp"
set f_ezm = "$&ezm"
set f_vxos = "$&vxos"
set f_isx = "$&isx"

* headroom at vcm (R4)
* V_ds - V_dsat of every tail, sink, mirror, cascode and copy, each printed as
* a note.  x's signal swing is judged by the THD row.
set ndevs = ( xm5 xm6 xm10 xm13 xm14 xm17 xm18 xm21 xm22 xm23 xm24 xm25 xm26 xm43 xm44 xm45 xm46 xm47 xm33 xm49 )
set pdevs = ( xm7 xm8 xm11 xm12 xm15 xm16 xm19 xm20 xm27 xm28 xm29 xm30 xm41 xm42 xm48 xm9 xm31 )
set tdevs = ( xm5 xm6 )
set hmin = 1000
set hdev = "none"
foreach d $ndevs
  let h = (@n.xdut.{$d}.nsg13_hv_nmos[vds] - @n.xdut.{$d}.nsg13_hv_nmos[vdss])*1e3
  let h_num = (h ge -1e6) * (h le 1e6)
  if h_num eq 0
    echo "error: headroom of $d at vcm is not a number (its operating point failed)"
    quit 1
  end
  echo "note: headroom $d vcm $&h mV"
  if h < $hmin
    set hmin = "$&h"
    set hdev = "$d at vcm"
  end
end
foreach d $pdevs
  let h = (@n.xdut.{$d}.nsg13_hv_pmos[vds] - @n.xdut.{$d}.nsg13_hv_pmos[vdss])*1e3
  let h_num = (h ge -1e6) * (h le 1e6)
  if h_num eq 0
    echo "error: headroom of $d at vcm is not a number (its operating point failed)"
    quit 1
  end
  echo "note: headroom $d vcm $&h mV"
  if h < $hmin
    set hmin = "$&h"
    set hdev = "$d at vcm"
  end
end

* pair tails at vcm +/- 150 mV, the loop and the holds following
foreach lev -0.15 0.15
  let vl = $vcs + $lev
  alter vcms dc = $&vl
  alter vy1 dc = $&vl
  alter vy2 dc = $&vl
  alter vhold dc = $&vl
  set prev = $curplot
  op
  strcmp cres $curplot $prev
  if $cres = 0
    echo "error: headroom operating point failed"
    quit 1
  end
  let dxv = (v(x) - v(vcm))*1e3
  echo "note: common mode $lev V, x - vcm $&dxv mV"
  foreach d $tdevs
    let h = (@n.xdut.{$d}.nsg13_hv_nmos[vds] - @n.xdut.{$d}.nsg13_hv_nmos[vdss])*1e3
    let h_num = (h ge -1e6) * (h le 1e6)
    if h_num eq 0
      echo "error: headroom of $d at cm$lev is not a number (its operating point failed)"
      quit 1
    end
    echo "note: headroom $d cm$lev $&h mV"
    if h < $hmin
      set hmin = "$&h"
      set hdev = "$d at cm$lev"
    end
  end
  foreach d xm1 xm2 xm3 xm4
    let h = (@n.xdut.{$d}.nsg13_hv_nmos[vds] - @n.xdut.{$d}.nsg13_hv_nmos[vdss])*1e3
    echo "note: pair device $d cm$lev $&h mV (not counted)"
  end
end
alter vcms dc = $vcs
alter vy1 dc = $vcs
alter vy2 dc = $vcs
alter vhold dc = $vcs
echo "note: least headroom in $hdev"

* y-to-x gain and z copies over y1 = vcm +/- 300 mV
let lo = $vcs - 0.3
let hi = $vcs + 0.3
set prev = $curplot
dc vy1 $&lo $&hi 5m
strcmp cres $curplot $prev
if $cres = 0
  echo "error: y1 sweep failed"
  quit 1
end
let vd = v(y1) - v(y2)
let vo = v(x) - v(vcm)
let g = deriv(vo)/deriv(vd)
let kp = deriv(i(vzp))/deriv(i(vmr))
let km = -deriv(i(vzm))/deriv(i(vmr))
let n = length(vd)
let gl = (vo[n-1] - vo[0])/(vd[n-1] - vd[0])
let kpl = (i(vzp)[n-1] - i(vzp)[0])/(i(vmr)[n-1] - i(vmr)[0])
let kml = -(i(vzm)[n-1] - i(vzm)[0])/(i(vmr)[n-1] - i(vmr)[0])
let g0 = 1e99
let kp0 = 1e99
let km0 = 1e99
meas dc g0 find g when vd=0
meas dc kp0 find kp when vd=0
meas dc km0 find km when vd=0
if g0 > 1e98
  echo "error: gain_yx measure failed"
  set fail = 1
end
if kp0 > 1e98
  echo "error: zp copy measure failed"
  set fail = 1
end
if km0 > 1e98
  echo "error: zm copy measure failed"
  set fail = 1
end
let zpe = (kp0 - 1)*100
let zpel = (kpl - 1)*100
let zme = (km0 - 1)*100
let zmel = (kml - 1)*100
let ixp = i(vmr)*1e6
let ixa = ixp[0]
let ixb = ixp[n-1]
set f_g0 = "$&g0"
set f_gl = "$&gl"
set f_zpe = "$&zpe"
set f_zpel = "$&zpel"
set f_zme = "$&zme"
set f_zmel = "$&zmel"
set f_ixa = "$&ixa"
set f_ixb = "$&ixb"

* rx from +/- 2 uA into x
set prev = $curplot
dc ix -2u 2u 0.1u
strcmp cres $curplot $prev
if $cres = 0
  echo "error: rx sweep failed"
  quit 1
end
let r = deriv(v(x))
let rx = 1e99
meas dc rx find r at=0
if rx > 1e98
  echo "error: rx measure failed"
  set fail = 1
end
set f_rx = "$&rx"

* z output resistance over vcm +/- 100 mV
let lo = $vcs - 0.1
let hi = $vcs + 0.1
set prev = $curplot
dc vhold $&lo $&hi 10m
strcmp cres $curplot $prev
if $cres = 0
  echo "error: z output sweep failed"
  quit 1
end
let gp = -deriv(i(vzp))
let gm = -deriv(i(vzm))
let gp0 = 1e99
let gm0 = 1e99
meas dc gp0 find gp at=$vcs
meas dc gm0 find gm at=$vcs
if gp0 > 1e98
  echo "error: zp resistance measure failed"
  set fail = 1
end
if gm0 > 1e98
  echo "error: zm resistance measure failed"
  set fail = 1
end
let rzp = 1e-6/gp0
let rzm = 1e-6/gm0
set f_rzp = "$&rzp"
set f_rzm = "$&rzm"

* z copy lag at 1 MHz
alter vy1 acmag = 1
set prev = $curplot
ac dec 20 10k 10meg
strcmp cres $curplot $prev
if $cres = 0
  echo "error: z phase ac run failed"
  quit 1
end
let php = 180/pi*cph(i(vzp)/i(vmr))
let phm = 180/pi*cph(-i(vzm)/i(vmr))
* y1 input capacitance, y1 being n1
let cy = imag(-i(vy1)/v(y1))/(2*pi*frequency)*1e15
let pp = 999
let pmm = 999
let cy1 = 1e99
meas ac pp find php at=1e6
meas ac pmm find phm at=1e6
meas ac cy1 find cy at=1e6
if pp > 360
  echo "error: zp phase measure failed"
  set fail = 1
end
if pmm > 360
  echo "error: zm phase measure failed"
  set fail = 1
end
let zpl = -pp
let zml = -pmm
set f_zpl = "$&zpl"
set f_zml = "$&zml"
set f_cy1 = "$&cy1"

* zp and zm capacitance from the holding ammeters
alter vy1 acmag = 0
alter vzp acmag = 1
set prev = $curplot
ac dec 20 100k 10meg
strcmp cres $curplot $prev
if $cres = 0
  echo "error: zp admittance ac run failed"
  quit 1
end
let c = imag(-i(vzp))/(2*pi*frequency)*1e15
let czp = 1e99
meas ac czp find c at=1e6
if czp > 1e98
  set fail = 1
end
set f_czp = "$&czp"
alter vzp acmag = 0
alter vzm acmag = 1
set prev = $curplot
ac dec 20 100k 10meg
strcmp cres $curplot $prev
if $cres = 0
  echo "error: zm admittance ac run failed"
  quit 1
end
let c = imag(-i(vzm))/(2*pi*frequency)*1e15
let czm = 1e99
meas ac czm find c at=1e6
if czm > 1e98
  set fail = 1
end
set f_czm = "$&czm"
alter vzm acmag = 0

* power-down leakage over 4..5 us
* Power-down is entered by a transient from the running state, because
* asleep, the tails and cascode nets are held by junction leakage alone and
* at -40 C gmin stepping finds no DC solution for them.
set prev = $curplot
tran 10n 5u
strcmp cres $curplot $prev
if $cres = 0
  echo "error: power-down transient failed"
  quit 1
end
let lzp = 1e99
let lzm = 1e99
let ipdv = 1e99
meas tran lzp avg i(vzp) from=4u to=5u
meas tran lzm avg i(vzm) from=4u to=5u
meas tran ipdv avg i(vdd) from=4u to=5u
if (lzp > 1e98) | (lzm > 1e98) | (ipdv > 1e98)
  echo "error: power-down measure failed"
  quit 1
end
let lzp = abs(lzp)*1e6
let lzm = abs(lzm)*1e6
let ipd = -ipdv*1e6
set f_lzp = "$&lzp"
set f_lzm = "$&lzm"
set f_ipd = "$&ipd"

* figures
if $fail = 1
  echo "error: a measure failed"
  quit 1
end
echo "idd_ua = $f_idd"
echo "vx_offset_mv = $f_vxos"
echo "is_ua = $f_isx"
echo "zp_offset_ua = $f_ezp"
echo "zm_offset_ua = $f_ezm"
echo "headroom_min_mv = $hmin"
echo "gain_yx = $f_g0"
echo "gain_yx_300 = $f_gl"
echo "zp_err_pct = $f_zpe"
echo "zp_err_300_pct = $f_zpel"
echo "zm_err_pct = $f_zme"
echo "zm_err_300_pct = $f_zmel"
echo "ix_at_minus300_ua = $f_ixa"
echo "ix_at_plus300_ua = $f_ixb"
echo "rx_ohm = $f_rx"
echo "rzp_mohm = $f_rzp"
echo "rzm_mohm = $f_rzm"
echo "zp_lag_deg = $f_zpl"
echo "zm_lag_deg = $f_zml"
echo "czp_ff = $f_czp"
echo "czm_ff = $f_czm"
echo "cy1_ff = $f_cy1"
echo "ipd_zp_ua = $f_lzp"
echo "ipd_zm_ua = $f_lzm"
echo "ipd_ua = $f_ipd"
.endc
.end
