* ==========================================================================
* modes_one.inc -- one mode of the modes bench
* ==========================================================================
.control

* mode pins from s1 s2 s3 so
alterparam m1=$s1
alterparam m2=$s2
alterparam m3=$s3
alterparam mo=$so
reset

* n1 and n2 against vcm (R1)
op
let dev_now = abs(v(xm.xdut.n1) - v(cm))
let dev_n2 = abs(v(xm.xdut.n2) - v(cm))
if dev_n2 gt dev_now
  let dev_now = dev_n2
end
set dev_now = "$&dev_now"
.endc
.include bias_guard.inc
.control

* mode response
* A failed .ac leaves the operating point's plot current, so the deck stops
* unless the .ac made a new plot.
set plot_before = $curplot
ac dec 40 1k 100meg
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "error: the .ac of mode $s1$s2$s3$so ran no new analysis"
  quit 1
end
let g = db(v(out)/v(xm.vin))
.endc
