* code.inc: every whole-macro bench runs at the code that the trim picks at 27 C and 3.3 V on its
* own corner and mismatch sample (design review D4), by the trim bench's rule: the band-pass .ac
* at each code, then benches/code.py (biquad.trim) chooses, and the code comes back as a vector.
* The deck, before it includes this: a supply source named vdd at {vdd}; .params code, m1 m2 m3
* mo (its instances' mode pins) and pd0 (the level of pd before any release, 1 = down); one
* fixture xm whose output net is out, fed by a source with ac 1.  This sets band-pass and pd0 = 0
* for the search, then leaves code at the chosen one and vdd at the corner's: the deck puts back
* its own mode and pd0 and resets.  Prints code.
.control
set filetype=binary
let vdd_corner = @vdd[dc]
alterparam vdd=3.3
alterparam m1=0
alterparam m2=1
alterparam m3=0
alterparam mo=1
alterparam pd0=0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$k
  reset
  set temp=27
  set plot_before = $curplot
  ac dec 40 200k 5meg
  strcmp plot_same $curplot $plot_before
  if $plot_same = 0
    echo "error: the band-pass search ran no new analysis at code $k"
    quit 1
  end
  let code_run = real(frequency) * 0 + $k
  write code_{$k}.raw v(out) v(xm.vin) code_run
end
shell python3 $ROOT/benches/code.py
load code.raw
let code = trim_code
alterparam code=$&code
alterparam vdd=$&vdd_corner
print code
.endc
