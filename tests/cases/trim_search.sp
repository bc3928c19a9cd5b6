trim_search test case
* ==========================================================================
* trim_search.sp -- trim search files on a scaled RLC band-pass
* ==========================================================================
* C = 1.3 nF / (1 + 0.06 k), so f0 is 1.00 MHz near code 5.
.param code=0
vin in 0 dc 0 ac 1
rsrc in xm.vin 0.001
l1 xm.vin a 25.330296u
c1 a out {1.3n / (1 + 0.06 * code)}
r1 out 0 159.15494

.control
set filetype=binary

* The run of stale_code does no analysis but still writes the current plot,
* as ngspice does when an analysis fails.
set stale_code = -1

* one raw file a code, as code.inc writes them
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
