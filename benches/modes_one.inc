* modes_one.inc: one mode of benches/modes.sp on its one fixture xm: the mode pins from the
* control variables s1 s2 s3 so, then the operating point (dev_now: the larger of |n1 - vcm| and
* |n2 - vcm|, design review R1), the bias guard (review D5), and the .ac that the deck measures (no figure unless the .ac made
* a new plot: a failed analysis would leave the operating point's plot current).
.control
alterparam m1=$s1
alterparam m2=$s2
alterparam m3=$s3
alterparam mo=$so
reset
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
set plot_before = $curplot
ac dec 40 1k 100meg
strcmp plot_same $curplot $plot_before
if $plot_same = 0
  echo "error: the .ac of mode $s1$s2$s3$so ran no new analysis"
  quit 1
end
let g = db(v(out)/v(xm.vin))
.endc
