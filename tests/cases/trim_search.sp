* Test case: a trim search as benches/code.inc writes it, on an RLC band-pass whose C is scaled
* by the code (C = 1.3 nF / (1 + 0.06 k), so f0 = 1.00 MHz near code 5), for biquad.trim.
* With stale_code = k (a control variable), the run of code k does no analysis but still labels and writes the current
* plot: what ngspice does when an analysis fails, the previous code's data under the new name.
.param code=0
vin in 0 dc 0 ac 1
rsrc in xm.vin 0.001
l1 xm.vin a 25.330296u
c1 a out {1.3n / (1 + 0.06 * code)}
r1 out 0 159.15494
.control
set filetype=binary
set stale_code = -1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$k
  reset
  if $k ne $stale_code
    ac dec 40 200k 5meg
  end
  let code_run = real(frequency) * 0 + $k
  write code_{$k}.raw v(out) v(xm.vin) code_run
end
.endc
.end
